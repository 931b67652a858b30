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

The figures below were printed by one whole run of `.ci/run` (which calls `make check`) on a clean clone of
commit a466666 with an empty HOME and nothing else on the machine's 8 cores, 2026-12-21. It took 72 min 1 s.
The delay line's own configuration ended in SIGNOFF PASS (the kit's DRC deck with no violation, LVS with
996 devices and 30 ports matching, the line bench at ff and the layout fault), and the slice's in SIGNOFF
OPEN: 48 of 52 items passed, the five faults were caught, and the four items that missed are listed in
`signoff/pending` (strobe_insertion and delay_rise_fall_skew at ss, psij_agreement at ss and
flow_setup_slow). Only SIGNOFF PASS is signed off, so the slice is not signed off yet.

The lane takes its whole read sequence from phy_ctrl's training at the corner, with rcv_en placed one
round-trip bound (1.0 ns) after the logic's edges. The bench DRAM sends a four-UI static preamble, six
strobe toggles, the logic's 80-bit burst and a three-UI postamble, and then lets go of the bus. The logic
trains alignments 0 to 3. The lane takes every word that the read FIFO writes on the falling edge of
ck4_rise, eleven after the skipped first write, and compares all 80 bits of the burst at the trained
alignment. Transistor figures come from the schematics with the kit's junction models and estimated wire
loads, except that the delay line is the extracted layout (capacitance only) wherever a bench carries it.
signoff prints those rows as met on the schematic, because the receiver, divider and loads beside the line
in the same bench are schematics.

The read eye comes from the model and is an estimate. It assumes 10 ps rms random jitter on DQS and the
supply noise of the model's own supply networks (at ss 9.0 mV of VDD, against 9.05 mV in the pdn bench on
transistors, and 23.7 mV of VDDQ, against 29.8 mV there). The receiver's aperture and input-referred offset
come from the model bench's own rx_preamp and rx_sampler runs at the corner, the offset over sixteen
samplers under the kit's mismatch with one fixed seed. The lane, zq, pdn, psij and model benches take their
codes from the logic's training on the model at their corner.

| figure | specification | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| PRBS7 bit errors, write and read | 0 | 0 | 0 | 0 | `lane`, schematic with the extracted line |
| bits written / read and compared | 64 / 63 | 64 / 80 | 64 / 80 | 64 / 80 | as above |
| write eye height at far-end pad | ≥ 200 mV at ss | 363 mV | 328 mV | 397 mV | as above |
| write eye width at far-end pad | ≥ 0.55 UI at ss | 0.825 UI | 0.785 UI | 0.840 UI | as above |
| write energy, DQS over eight bits | ≤ 15 pJ/bit at tt | 2.40 pJ/bit | 2.15 pJ/bit | 2.66 pJ/bit | as above |
| model against transistors, write eye height / width | within 20 % | 6.4 / 5.1 % | 4.9 / 9.4 % | 7.6 / 5.4 % | `lane`, model against transistors |
| driver pull-up after calibration | 36 to 44 Ω | 39.72 Ω | 39.57 Ω | 39.59 Ω | `zq`, schematic |
| driver pull-down after calibration | 36 to 44 Ω | 39.40 Ω | 39.47 Ω | 39.42 Ω | `zq`, schematic |
| ODT after calibration | 54 to 66 Ω | 59.57 Ω | 59.35 Ω | 59.38 Ω | `zq`, schematic |
| preamp and sampler, 10 mV, 20 mismatch samples | ≤ 500 ps at ss | 267.7 ps (nominal) | 363.2 to 422.7 ps | 192.1 ps (nominal) | `sampler`, schematic |
| delay line range | ≥ 500 ps at ff | 884 ps | 1369 ps | 552 ps | `delay`, extracted line |
| delay line largest step | ≤ 20 ps at ss | 9.0 ps | 14.6 ps | 5.5 ps | as above |
| delay line smallest step (monotonic) | > 0 | 4.7 ps | 7.1 ps | 2.9 ps | as above |
| delay line range, the line alone (line bench) | ≥ 500 ps at ff | – | – | 552 ps | `line`, extracted line |
| strobe PSIJ, eq. 8 against TIE | ≤ 20 % | 15.46 % | 22.12 % (missed) | 8.48 % | `psij`, extracted line |
| strobe PSIJ, per-stage form against TIE | printed | 14.27 % | 22.12 % | 6.70 % | as above |
| strobe PSIJ peak, 1 to 300 MHz (stretch) | ≤ 1 ps/mV | 2.87 ps/mV | 4.30 ps/mV | 1.57 ps/mV | as above |
| channel loss at 800 MHz | 5.0 to 5.5 dB | 5.27 dB | 5.27 dB | 5.27 dB | `channel` |
| read eye at 1e-12 | ≥ 0.2 UI at ss | – | 0.523 UI | – | `model`, estimate, extracted line |
| logic bench failures / cases / ZQ time-outs | 0 / ≥ 6 / ≥ 1 | 0 / 39 / 4 | – | – | `logic`, RTL |
| unknown outputs after reset (Icarus) | 0 | 0 | – | – | `logic`, RTL |
| routed setup slack at slow / fast, 5 % derate | ≥ 0 ns | −0.814 / +0.379 ns (slow missed) | – | – | `flow` |
| routed hold slack at slow / fast, route violations | ≥ 0 ns, 0 | +0.160 / +0.054 ns, 0 | – | – | `flow` |

The psij figures are taken at the codes that training gives on the extracted line (coarse low and codes 68,
57 and 40 at tt, ss and ff). At ss training now centres alignment 3, a path of 2.265 ns, where eq. 8's single
sinc of the chain delay misses TIE by 22 % at 300 MHz (design note on PSIJ agreement on the alignment-3 path).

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
| read sampling instant from the eye centre at the samplers (RC3) | ≤ 0.1 UI | 0.041 UI | 0.053 UI | 0.010 UI | `lane` |
| read setup / hold at the samplers | printed | 193 / 244 ps | 170 / 236 ps | 213 / 225 ps | `lane` |
| FIFO words after the skipped write (RS4, RP3) | 11 | 11 | 11 | 11 | `lane` |
| FIFO setup / hold at its write edge (RS4) | ≥ 500 ps | 2252 / 2182 ps | 2151 / 2216 ps | 2326 / 2044 ps | `lane` |
| rcv_en, one round trip late, ahead of the first toggle and of the DRAM's release (RS7) | ≥ 0 ps | 343 ps | 342 ps | 342 ps | `lane` |
| eye centre from the sweep's ends, at the logic's pick (RS3) | ≥ 100 ps | 366 ps | 667 ps | 201 ps | `delay`, extracted line |
| DQ path delay, pad to samplers (RC3) | printed | – | 134.6 ps | – | `model` |
| write mask opening, 0.55 UI box (RC11, stretch) | ≥ 200 mV at ss | 120 mV | 99 mV | 129 mV | `lane` |
| write mask width, 200 mV box | printed | 0.368 UI | 0.316 UI | 0.395 UI | `lane` |
| clk_rise to clk_fall skew over codes (DR6) | ≤ 15 ps at ss | 9.4 ps | 22.1 ps (missed) | 7.5 ps | `delay`, extracted line |
| strobe delay at code 0 | ≤ 250 ps at ss | 1158 ps | 1655 ps (missed) | 829 ps | `delay`, extracted line |
| Vref kickback, one sampler | ≤ 2 mV | 0.018 mV | 0.014 mV | 0.024 mV | `sampler` |
| Vref shift at a burst start, eight DQ (DR16) | ≤ 2 mV at ss | 1.93 mV | 1.50 mV | 2.70 mV | `sampler` |
| write DQS offset from the DQ eye centre (RV11) | ≤ 0.1 UI | 0.082 UI | 0.091 UI | 0.082 UI | `lane` |
| strobe pulses lost / shrunk in the training deck (RV1) | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | `lane` |
| VDDQ noise, eight DQ reading PRBS7 (DR10) | ≤ 30 mV pk-pk at ss | – | 29.8 mV | – | `pdn` |
| VDDQ noise, all eight reading in phase | ≤ 30 mV pk-pk at ss | – | 64.9 mV | – | `pdn` |
| VDD noise (estimated load current) | ≤ 30 mV pk-pk at ss | – | 9.1 mV | – | `pdn` |

Training gave the lane ZQ codes 31/31 at tt, 62/63 at ss and 7/11 at ff, Vref code 28, coarse low, fine
delay codes 68, 57 and 40, and alignments 2, 3 and 1, each a closed run but ff's. The lane compared all 80
read bits at the trained alignment and decided each written bit at its far-end DQS crossing. A lane run
simulates 64 bits written and 80 read, which proves no error rate, and ngspice adds no device noise in
transient. The lane took 2,413, 2,308 and 2,393 s of CPU at tt, ss and ff. The lane, delay, psij, model and
flow run times and the whole run's 72 minutes are above the plan's budget and stand in `signoff/pending`.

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
crossed-corner and ZQ mismatch runs outside CI; their results are in `doc/corners.md` and `doc/tx.md`. `make flush` runs the flush stage's own bench at tt, ss and ff outside CI (the lane carries every burst through it in CI). `make training` prints the codes that the logic finds
from the transistor blocks at each corner, with its results in `doc/logic.md`. `make flow` runs phy_ctrl through the
stock OpenROAD flow on ihp-sg13g2 from `$FLOW_HOME` into `build/flow` and prints its slack at the slow and fast
corners, derate, route violations, cells, area and CPU time, as the `flow` bench does in sign-off (OpenROAD and
Yosys are needed for it). `make signoff` builds the layout
and runs two configurations. `signoff/dqs_delay_line.toml` holds the delay line alone: the kit's DRC deck, LVS
against its schematic, the extraction, its short `line` bench at ff and its layout fault.
`signoff/slice.toml` runs every bench at the typical, slow and fast corners and holds each figure to the
specification, and `make check` runs the two configurations side by side; every bench that carries the delay line simulates its extracted netlist. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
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
