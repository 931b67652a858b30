# kawddr-byte-slice

A DQ byte slice for a DDR-style memory controller PHY on IHP SG13G2, designed at transistor level. It drives one
x8 DRAM at 1.6 Gb/s per DQ over a pseudo-open-drain (POD) interface, with a differential DQS forwarded in each
direction. Core (VDD) and VDDQ are 1.2 V ±5 % over −40 to 105 °C junction temperature.

The write path is an 8:1 latch-mux serialiser tree on bench clock phases into a segmented POD driver, six
240 Ω slices with separate pull-up and pull-down legs trimmed by a ZQ code. DQS uses the same driver. The read
path has segmented on-die termination to VDDQ (four driver slices), an rppd ladder Vref DAC, a continuous-time
preamplifier per DQ ahead of two StrongARM samplers firing on the delayed DQS rise and fall, each feeding a 1:4
latch demultiplexer, and a gated DQS receiver into an inverter delay line with switched cap_cmim loads and a
bypassable coarse section. The controller logic (`rtl/`) calibrates the driver with a chopped ZQ search, trains
the read gate and centres the strobe in Vref and delay, and a real-number model (`model/`) with a numpy budget
estimates the read eye.

Supply-induced jitter is budgeted from PSRR. The read strobe path gets a PSIJ sensitivity built from the dc delay
change between supply extremes, the ac PSRR of each stage in each static state, the signed sum over the chain for
rising and falling edges, and the sinc of the chain delay (Sun, Lee and Hwang, A Generalized Power Supply Induced
Jitter Model Based on Power Supply Rejection Ratio Response, Sections II and III). The `psij` bench compares it with
the TIE of the transistors under supply ripple.

## Block diagram

```
 WRITE  8 bits @ 200 Mb/s -> ser_latch_mux x7 (8:1) -> tx_predriver x6 -> tx_slice x6 -> pad == channel ==> DRAM (60 ohm to VDDQ)
        ck200 / ck400 / ck800 from the bench; DQS: same tree and slices at +UI/2, true and complement

 READ   DRAM 40 ohm driver == channel ==> pad -+- tx_slice x4 as ODT (60 ohm to VDDQ)
                                               +-> rx_preamp -+-> rx_sampler (rise) -> rx_demux 1:4 -+
        rx_vref_dac -- vref -------------------+-> rx_preamp  +-> rx_sampler (fall) -> rx_demux 1:4 -+-> 8 bits @ 200 Mb/s
        DQS_t/c ==> rx_dqs_receiver (gate) -> dqs_flush (flush_en, ck800) -> dqs_delay_line (coarse, fine) -> clk_rise / clk_fall -> samplers
                                                                         +-> rx_strobe_divider -> demux clocks

 ZQ     zq_replica: tx_slice copies against 240 ohm and on an inner node, zq_comparator with chop swap
 SUPPLY VDDQ and VSSQ: 0.25 nH package each, decap_unit on die, seven neighbour DQ as loads; VDD: 0.5 nH
```

## Results

Most figures below were printed by one whole run of `.ci/run` (which calls `make check`) on a clean clone of
commit 9671df1 with an empty HOME, the first in which the delay line is drawn and every bench that carries it
(delay, lane, psij, model) simulates its extracted netlist. That run took 81 minutes and ended in SIGNOFF PASS
for the line's own configuration (the kit's DRC deck with no violation, LVS with 996 devices and 30 ports
matching, 2,110 fF of extracted wiring, the line bench and the layout fault) and in SIGNOFF FAIL for the slice:
at ss the lane and psij benches stopped in their strobe sweep, because code 127 at coarse high takes 3.72 ns
on the extracted line and the sweep deck ran only 3.6 ns past the last pad edge. Commit 9effa22 mends that
(the deck runs 4.5 ns past it, and the later delays of a code may spread by 0.1 UI while the first pulses
after the preamble settle), and the ss columns of the lane and psij rows come from `signoff sim
signoff/slice.toml lane` and `psij` at ss on a clean clone of 9effa22. No whole run of 9effa22 or later was
made. Every other item of the slice was met or is listed in `signoff/pending`, and its five faults were caught.

Since that run the lane takes its whole read sequence from phy_ctrl: read_gate times the termination, the
preamps, the read gate, the divider reset and the flush in UI from ck800, and the lane places each edge, and
the driver's turn-off, at the times of the logic's training run at the corner, after its own read command. Its
DRAM sends the logic's 80-bit burst and ends the strobe at a normal postamble. In the clean-clone run of
9ab6f79 (started 14:42 UTC on 2026-12-21, with the flush stage) the lane had 0 errors in 64 written and 63 read
bits at tt, ss and ff (2,531, 2,421 and 2,554 CPU s), with the read sampling instant 0.03437, 0.1029 and
0.01372 UI from the eye centre; the ss figure misses its 0.1 UI and is listed. The same run's delay bench
gives a rise-fall difference of 22.09 ps at ss against 15 ps, up from 11.83 ps, because the flush stage's
NAND delays the rising strobe edge more than the former inverter did, and it is listed too. The model's read
eye is 0.523 UI at ss, and psij_agreement 15.46, 11.97 and 8.475 % at tt, ss and ff, in the same run. The flush edges come from dqs_flush, which ends
the receiver, and the flush bench reads the last word of a burst with 0 errors at tt, ss and ff. The logic goes
through the stock OpenROAD flow (`make flow`, doc/flow.md): routed with no violation, hold met at both corners
and setup met at fast (+0.2653 ns), it misses setup at slow in the read gate's ck800 logic (-1.156 ns, signoff
sim at a24ac77, 11,850 cells, 5,381 CPU s), which stands in `signoff/pending`.
Transistor figures come from the schematics with the kit's junction models and estimated wire loads, except
that the delay line is the extracted layout (capacitance only) wherever a bench carries it. signoff prints
those rows as met on the schematic, because the receiver, divider and loads beside the line in the same bench
are schematics.

The read eye comes from the model and is an estimate. It assumes 10 ps rms random jitter on DQS and the
supply noise of the model's own supply networks (at ss 9.0 mV of VDD, against 9.05 mV in the pdn bench on
transistors, and 23.7 mV of VDDQ, against 29.8 mV there). The receiver's aperture and input-referred offset
come from the model bench's own rx_preamp and rx_sampler runs at the corner, the offset over sixteen
samplers under the kit's mismatch with one fixed seed. The lane, zq, pdn, psij and model benches take their
codes from the logic's training on the model at their corner.

| figure | specification | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bit errors, write and read | 0 | 0 | 0 | 0 | `lane`, schematic with the extracted line (ss: 9effa22) |
| bits written / read and compared | 64 / 63 | 64 / 63 | 64 / 63 | 64 / 63 | as above |
| write eye height at far-end pad | ≥ 200 mV at ss | 363 mV | 328 mV | 397 mV | as above |
| write eye width at far-end pad | ≥ 0.55 UI at ss | 0.825 UI | 0.784 UI | 0.841 UI | as above |
| write energy, DQS over eight bits | ≤ 15 pJ/bit at tt | 2.40 pJ/bit | 2.15 pJ/bit | 2.66 pJ/bit | as above |
| model against transistors, write eye height / width | within 20 % | 6.4 / 5.1 % | 4.9 / 9.4 % | 7.5 / 5.4 % | `lane`, model against transistors |
| driver pull-up after calibration | 36 to 44 Ω | 39.72 Ω | 39.57 Ω | 39.59 Ω | `zq`, schematic |
| driver pull-down after calibration | 36 to 44 Ω | 39.40 Ω | 39.47 Ω | 39.42 Ω | `zq`, schematic |
| ODT after calibration | 54 to 66 Ω | 59.57 Ω | 59.35 Ω | 59.38 Ω | `zq`, schematic |
| preamp and sampler, 10 mV, 20 mismatch samples | ≤ 500 ps at ss | 267.7 ps (nominal) | 363.2 to 422.7 ps | 192.1 ps (nominal) | `sampler`, schematic |
| delay line range | ≥ 500 ps at ff | 884 ps | 1370 ps | 552 ps | `delay`, extracted line |
| delay line largest step | ≤ 20 ps at ss | 9.1 ps | 14.7 ps | 5.7 ps | as above |
| delay line smallest step (monotonic) | > 0 | 4.7 ps | 7.1 ps | 3.0 ps | as above |
| delay line range, the line alone (line bench) | ≥ 500 ps at ff | – | – | 552 ps | `line`, extracted line |
| strobe PSIJ, eq. 8 against TIE | ≤ 20 % | 16.1 % | 12.3 % | 8.6 % | `psij`, extracted line (ss: 9effa22) |
| strobe PSIJ, per-stage form against TIE | printed | 14.9 % | 11.0 % | 6.8 % | as above |
| strobe PSIJ peak, 1 to 300 MHz (stretch) | ≤ 1 ps/mV | 2.88 ps/mV | 3.30 ps/mV | 1.57 ps/mV | as above |
| channel loss at 800 MHz | 5.0 to 5.5 dB | 5.27 dB | 5.27 dB | 5.27 dB | `channel` |
| read eye at 1e-12 | ≥ 0.2 UI at ss | – | 0.545 UI | – | `model`, estimate, extracted line |
| logic bench failures / cases / ZQ time-outs | 0 / ≥ 6 / ≥ 1 | 0 / 35 / 4 | – | – | `logic`, RTL |
| unknown outputs after reset (Icarus) | 0 | 0 | – | – | `logic`, RTL |

The psij figures are taken at the codes that training gives on the extracted line (coarse low and codes 70,
8 and 41 at tt, ss and ff).

Figures of the plan's design targets and the design-review cases from the same run:

| figure | target | tt | ss | ff | bench |
|---|---|---|---|---|---|
| ZQ trim span (DR5) | ≥ 2.3 : 1 | 3.731 | 3.725 | 3.732 | `zq` |
| ZQ code margin from either end (RV9) | ≥ 4 codes | 31 | 62 | 7 | `zq` |
| ZQ comparator settling at 0.7 mV (RC2) | ≤ 990 ns | 461 ns | 481 ns | 382 ns | `zq` |
| ZQ loop on transistors against the loop model (RC1, RC16) | ≤ 1 code | – | 1 | 0 | `zq_loop` |
| ODT change with data toggling (R3) | ≤ 1 % | 0.0006 % | 0.0008 % | 0.0003 % | `zq` |
| slice switched off, leakage (DR2) | ≤ 10 µA | 0.0010 µA | 0.0043 µA | 0.0003 µA | `zq` |
| demux bits landing wrong (DR8, RV5) | 0 | 0 of 72 | 0 of 72 | 0 of 72 | `demux` |
| read sampling instant from the eye centre at the samplers (RC3) | ≤ 0.1 UI | 0.017 UI | 0.097 UI | 0.001 UI | `lane` (ss: 9effa22) |
| read setup / hold at the samplers | printed | 202 / 224 ps | 269 / 148 ps | 213 / 214 ps | `lane` |
| DQ path delay, pad to samplers (RC3) | printed | – | 134.6 ps | – | `model` |
| write mask opening, 0.55 UI box (RC11, stretch) | ≥ 200 mV at ss | 121 mV | 100 mV | 130 mV | `lane` |
| write mask width, 200 mV box | printed | 0.370 UI | 0.317 UI | 0.396 UI | `lane` |
| clk_rise to clk_fall skew over codes (DR6) | ≤ 15 ps at ss | 7.2 ps | 11.8 ps | 3.7 ps | `delay`, extracted line |
| strobe delay at code 0 | ≤ 250 ps at ss | 1157 ps | 1650 ps | 827 ps | `delay`, extracted line |
| Vref kickback, one sampler | ≤ 2 mV | 0.018 mV | 0.014 mV | 0.024 mV | `sampler` |
| Vref shift at a burst start, eight DQ (DR16) | ≤ 2 mV at ss | 1.93 mV | 1.50 mV | 2.70 mV | `sampler` |
| write DQS offset from the DQ eye centre (RV11) | ≤ 0.1 UI | 0.083 UI | 0.091 UI | 0.083 UI | `lane` |
| strobe pulses lost / shrunk in the training deck (RV1) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | `lane` |
| VDDQ noise, eight DQ reading PRBS7 (DR10) | ≤ 30 mV pk-pk at ss | – | 29.8 mV | – | `pdn` |
| VDDQ noise, all eight reading in phase | ≤ 30 mV pk-pk at ss | – | 64.9 mV | – | `pdn` |
| VDD noise (estimated load current) | ≤ 30 mV pk-pk at ss | – | 9.1 mV | – | `pdn` |

The delay bench's eye-centre margin on the extracted line is 362.9, 672.4 and 202.5 ps at tt, ss and ff
(alignments 2, 3 and 1). The logic's alignments end at 2, so at ss it centres alignment 2, whose eye lies
47 ps after code 0 at coarse low; training gives code 8 there and the lane reads 0.097 UI from the eye
centre, within the 0.1 UI of read_centre_offset by 0.003 UI. The extracted node wiring adds about 40 % to
the strobe delay at code 0 at every corner (`doc/strobe.md`, Schematic and extracted line).

Training gave the lane ZQ codes 31/31 at tt, 62/63 at ss and 7/11 at ff, Vref code 28, and fine delay
codes 70, 8 and 41 with the coarse setting low at every corner. The lane compared read bits 64 to 126 at
2 UI at tt and ss and 1 UI at ff, the alignment that the logic trained at each corner, and decided each
written bit at its far-end DQS crossing. A lane run simulates 64 bits written and 63 read, which proves no
error rate, and ngspice adds no device noise in transient. The lane took 2,254 s of CPU at tt and 2,293 s
at ff in the clean-clone run, and 1,994 s at ss with signoff sim. The lane, delay, psij, model and pdn run
times and the whole run's 81 minutes are above the plan's budget and stand in `signoff/pending`.

## Running

Two commands set up a fresh machine and run the slice. The first runs the lane at the typical corner and prints
its figures (about 40 minutes of CPU on one core), the second passes the tests: the unit tests of the
measurements, then the whole sign-off run at every corner.

```
python3 -m venv build/venv && build/venv/bin/pip install -q -r requirements.txt && PATH="$PWD/build/venv/bin:$PATH" make lane
python3 -m venv build/venv && build/venv/bin/pip install -q -r requirements.txt && PATH="$PWD/build/venv/bin:$PATH" make check
```

Both make the virtual environment in `build/venv` that `.ci/run` makes, because the system Python of these
machines is externally managed and refuses `pip install`. `.ci/run` also installs the system packages that a
clean machine lacks and then calls `make check`.

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice 45, xschem, Verilator,
Icarus Verilog, Magic, netgen, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. `make layout`
draws the DQS delay line in Magic from `layout/dqs_delay_line.tcl` into `build/gds/dqs_delay_line.gds` in a few
seconds; the script runs Magic's DRC and writes no GDS on an error. Neither the GDS nor the extracted netlist is
committed. `make views` redraws `doc/img/dqs_delay_line_layout.png` from the GDS. `make crossed` and `make zq-mismatch` run the longer
crossed-corner and ZQ mismatch runs outside CI; their results are in `doc/corners.md` and `doc/tx.md`. `make training` prints the codes that the logic finds
from the transistor blocks at each corner, with its results in `doc/logic.md`. `make flow` runs phy_ctrl through the
stock OpenROAD flow on ihp-sg13g2 from `$FLOW_HOME` into `build/flow` and prints its slack at the slow and fast
corners, derate, route violations, cells, area and CPU time, as the `flow` bench does in sign-off (OpenROAD and
Yosys are needed for it). `make signoff` builds the layout
and runs two configurations. `signoff/dqs_delay_line.toml` holds the delay line alone: the kit's DRC deck, LVS
against its schematic, the extraction, its short `line` bench at ff and its layout fault.
`signoff/slice.toml` runs every bench at the typical, slow and fast corners and holds each figure to the
specification; every bench that carries the delay line simulates its extracted netlist. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending` with its reason, so the slice is not signed off yet.

The datasheet is in sections: `doc/tx.md` (write path and ZQ), `doc/rx.md` (samplers, demultiplexers, divider
and Vref DAC), `doc/strobe.md` (DQS receiver and delay line), `doc/channel.md` (channel, DRAM end and supply
networks), `doc/psij.md` (PSIJ budget of the read strobe path), `doc/lane.md` (the lane), `doc/logic.md`
(the controller logic), `doc/flow.md` (the logic through the OpenROAD flow), `doc/model.md` (the real-number model and read budget) and `doc/corners.md` (the
block benches at the crossed corners). The design review
table is `doc/design_review.rst`, and `doc/notes/` keeps the design failures met so far with their causes and fixes.

## Repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaves, the channel, the DRAM end and the supply networks |
| `benches/` | command benches run by `signoff`, one per figure group |
| `rtl/` | controller logic in SystemVerilog, one module a file |
| `model/` | real-number models; `model/loop/` holds those the logic bench closes its loops around |
| `kawddr/` | measurements (eye, TIE, PSIJ, pulse response), the model's loader and read budget, PRBS and bench helpers |
| `tests/` | unit tests; `tests/cases/` holds the inputs that we wrote |
| `doc/` | datasheet sections, design notes and the design review table |
| `signoff/` | configuration, the copy of the locked limits and the list of open items |
| `corners/` | configurations for the crossed corners and the ZQ mismatch run, outside CI |
| `layout/` | the Magic script of the drawn DQS delay line |
| `flow/` | the OpenROAD flow's design files for phy_ctrl and its run script |
| `tools/` | the layout view and the neighbour pattern generator |
