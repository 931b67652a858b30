XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
PYTHON    ?= python3
CONFIG    := signoff/slice.toml
LINE      := signoff/dqs_delay_line.toml
JOBS      ?= $(shell nproc)

.PHONY: all netlists test check lane psij logic flow signoff views crossed zq-mismatch training flush clean layout

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder; a leaf's netlist holds its sub-symbols' too,
# so every netlist follows every schematic
build/netlist/%.spice: cells/%.sch cells/%.sym $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $*.sch
	@test -s $@

# the delay line's GDS from its Magic script; Magic exits 0 after a Tcl error, so the GDS is checked
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/dqs_delay_line.gds

build/gds/dqs_delay_line.gds: layout/dqs_delay_line.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dqs_delay_line.tcl </dev/null
	@test -s $@

# rewrites the neighbour gate patterns in place
.PHONY: neighbours
neighbours:
	$(PYTHON) tools/neighbours.py

test: netlists
	$(PYTHON) -m pytest -q tests

lane: netlists layout
	signoff sim $(CONFIG) lane --corner tt

psij: netlists layout
	signoff sim $(CONFIG) psij --corner tt

# Verilator bench of the logic around the loop models and the Icarus reset test, built in build/logic
logic:
	PYTHONPATH=. $(PYTHON) benches/logic.py

# phy_ctrl through the stock OpenROAD flow on two threads, built in build/flow, and its figures
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py

# the delay line's own configuration beside the slice's; each verdict stands, so a failing run does not
# stop the other. The line's few short runs take two of the workers while the slice's longest benches start.
LINE_JOBS := 2

signoff: netlists layout
	@signoff run -j $(LINE_JOBS) $(LINE) > build/signoff-line.log 2>&1 & line=$$!; \
	status=0; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	wait $$line || status=1; \
	cat build/signoff-line.log; \
	exit $$status

# the delay line's layout as a picture, with the kit's layer colours
PYTHON_EXE ?= python3

views: layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds/dqs_delay_line.gds doc/img/dqs_delay_line_layout.png

# crossed corners, outside CI, shortest benches first; a failing corner does not stop the others.
# Every bench runs nominal, because signoff sim would otherwise take the sampler row's twenty mismatch samples.
CROSSED         := corners/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot ss_bcs ff_wcs
CROSSED_BENCHES := channel zq tx_predriver sampler demux tx_dq pdn delay psij

crossed: netlists layout
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim $(CROSSED) $$bench -j 1 --corner $$corner --samples 0 --out build/signoff/crossed.$$bench.$$corner || status=1; \
	done; done; exit $$status

# fixed-seed mismatch samples of the ZQ replica and its comparator, outside CI, one sample at a time
MISMATCH         := corners/zq_mismatch.toml
MISMATCH_SAMPLES ?= 8
OFFSET_SAMPLES   ?= 40

zq-mismatch: netlists
	@status=0; for corner in ss ff; do \
	  signoff sim $(MISMATCH) zq_offset -j 1 --corner $$corner --samples $(OFFSET_SAMPLES) \
	    --out build/signoff/zq_offset.$$corner || status=1; \
	  signoff sim $(MISMATCH) zq_mismatch -j 1 --corner $$corner --samples $(MISMATCH_SAMPLES) \
	    --out build/signoff/zq_mismatch.$$corner || status=1; \
	done; exit $$status

# the flush stage's own bench at each corner, outside CI; the lane judges the flush in CI
FLUSH := corners/flush.toml

flush: netlists layout
	@status=0; for corner in tt ss ff; do \
	  signoff sim $(FLUSH) flush -j 1 --corner $$corner --out build/signoff/flush.$$corner || status=1; \
	done; exit $$status

# the logic's codes from the transistor blocks at each corner, outside CI
TRAINING := corners/training.toml

training: netlists layout
	@status=0; for corner in tt ss ff; do \
	  signoff sim $(TRAINING) training -j 1 --corner $$corner --out build/signoff/training.$$corner || status=1; \
	done; exit $$status

# the README's test command: unit tests, then the whole sign-off run
check: test signoff

clean:
	rm -rf build
