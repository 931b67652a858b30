XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
PYTHON    ?= python3
CONFIG    := signoff/slice.toml
JOBS      ?= $(shell nproc)

.PHONY: all netlists test check lane psij logic signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $*.sch
	@test -s $@

# rewrites the neighbour gate patterns in place
.PHONY: neighbours
neighbours:
	$(PYTHON) tools/neighbours.py

test: netlists
	$(PYTHON) -m pytest -q tests

lane: netlists
	signoff sim $(CONFIG) lane --corner tt

psij: netlists
	signoff sim $(CONFIG) psij --corner tt

# Verilator bench of the logic around the loop models and the Icarus reset test, built in build/logic
logic:
	PYTHONPATH=. $(PYTHON) benches/logic.py

signoff: netlists
	signoff run -j $(JOBS) $(CONFIG)

# the README's test command: unit tests, then the whole sign-off run
check: test signoff

clean:
	rm -rf build
