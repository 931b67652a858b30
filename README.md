# kawddr-byte-slice

A DQ byte slice for a DDR-style memory controller PHY on IHP SG13G2, designed at transistor level. It drives one
x8 DRAM at 1.6 Gb/s per DQ over a pseudo-open-drain (POD) interface, with a differential DQS forwarded in each
direction. Core (VDD) and VDDQ are 1.2 V ±5 % over −40 to 105 °C junction temperature.

The write path is an 8:1 latch-mux serialiser tree on bench clock phases into a segmented POD driver, six
240 Ω slices with separate pull-up and pull-down legs trimmed by a ZQ code. DQS uses the same driver. The read
path has segmented on-die termination to VDDQ (four driver slices), an rppd ladder Vref DAC, two StrongARM
samplers firing on the delayed DQS rise and fall, each feeding a 1:4 latch demultiplexer, and a DQS receiver into
an inverter delay line with switched cap_cmim loads.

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
                                               +-> rx_sampler (rise) -> rx_demux 1:4 -+
        rx_vref_dac -- vref -------------------+-> rx_sampler (fall) -> rx_demux 1:4 -+-> 8 bits @ 200 Mb/s
        DQS_t/c ==> rx_dqs_receiver -> dqs_delay_line -> clk_rise / clk_fall -> samplers
                                                     +-> rx_strobe_divider -> demux clocks

 SUPPLY VDDQ: 0.25 nH package, decap_unit on die, seven neighbour DQ as loads; VDD: 0.5 nH, decap_unit
```

## Results

Every figure below was printed by one whole run of `.ci/run` (which calls `signoff run signoff/slice.toml`)
on a clean clone of commit 63f81bb (benches `lane`, `zq`, `sampler`, `demux`, `delay`, `psij`, `channel` and `pdn`). All of them come from the
schematics, transistors with the kit's junction models and estimated wire loads. Nothing is drawn or extracted
yet, and the model was not written at that commit, so no figure comes from a layout or the model. A dash means that the bench
does not run at that corner, and "no figure" that it stopped before printing (see `signoff/pending`).

| figure | specification | tt | ss | ff | bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, write and read | 0 | 0 (0 written, 0 read) | no figure | no figure | `lane` |
| bits written / read and compared | 64 / 63 | 64 / 63 | no figure | no figure | `lane` |
| write eye height at far-end pad | ≥ 200 mV at ss | 384 mV | no figure | no figure | `lane` |
| write eye width at far-end pad | ≥ 0.55 UI at ss | 0.83 UI | no figure | no figure | `lane` |
| write energy, DQS over eight bits | ≤ 15 pJ/bit at tt | 1.69 pJ/bit | no figure | no figure | `lane` |
| driver pull-up after calibration | 36 to 44 Ω | 40.24 Ω | 39.93 Ω | 40.36 Ω | `zq` |
| driver pull-down after calibration | 36 to 44 Ω | 40.44 Ω | 39.83 Ω | 40.19 Ω | `zq` |
| ODT after calibration | 54 to 66 Ω | 60.36 Ω | 59.90 Ω | 60.54 Ω | `zq` |
| sampler, 10 mV input, 20 mismatch samples | ≤ 500 ps at ss | 328 ps (nominal) | 472 ps nominal, samples up to 541 ps and one wrong decision | 246 ps (nominal) | `sampler` |
| delay line range | ≥ 500 ps at ff | 837 ps | 1277 ps | 526 ps | `delay` |
| delay line largest step | ≤ 20 ps at ss | 11.6 ps | 18.7 ps | 7.4 ps | `delay` |
| delay line smallest step (monotonic) | > 0 | 3.0 ps | 2.5 ps | 2.0 ps | `delay` |
| strobe PSIJ, model against TIE | ≤ 20 % | 18.3 % | 17.2 % | 15.3 % | `psij` |
| strobe PSIJ peak, 1 to 300 MHz (stretch) | ≤ 1 ps/mV | 1.64 ps/mV | 1.80 ps/mV | 1.44 ps/mV | `psij` |
| channel loss at 800 MHz | 5.0 to 5.5 dB | 5.27 dB | 5.27 dB | 5.27 dB | `channel` |
| read eye at 1e-12, model | ≥ 0.2 UI at ss | not in that run | not in that run | not in that run | `model` |
| model against transistors | within 20 % | not in that run | not in that run | not in that run | `lane` |

Figures of the plan's design targets and the design-review cases from the same run:

| figure | target | tt | ss | ff | bench |
|---|---|---|---|---|---|
| ZQ trim span (DR5) | ≥ 2.3 : 1 | 2.355 | 2.348 | 2.356 | `zq` |
| ODT change with data toggling (R3) | ≤ 1 % | 0.0002 % | 0.0004 % | 0.0001 % | `zq` |
| slice switched off, leakage (DR2) | ≤ 10 µA | 0.0006 µA | 0.0027 µA | 0.0002 µA | `zq` |
| demux bits landing wrong (DR8) | 0 | 0 | 0 | 1 | `demux` |
| clk_rise to clk_fall skew over codes (DR6) | ≤ 15 ps at ss | 8.1 ps | 11.0 ps | 3.3 ps | `delay` |
| strobe delay at code 0 | ≤ 250 ps at ss | 520 ps | 725 ps | 380 ps | `delay` |
| Vref kickback, one sampler | ≤ 2 mV | 4.1 mV | 3.3 mV | 4.9 mV | `sampler` |
| VDDQ noise, eight DQ reading PRBS7 (DR10) | ≤ 30 mV pk-pk at ss | – | 24.3 mV | – | `pdn` |
| VDDQ noise, all eight reading in phase | ≤ 30 mV pk-pk at ss | – | 50.6 mV | – | `pdn` |
| VDD noise (estimated load current) | ≤ 30 mV pk-pk at ss | – | 9.1 mV | – | `pdn` |

The lane at tt used ZQ codes 30 and 30, Vref code 28 and delay code 66, and its read bits compare at an
alignment of 1 UI, because the strobe delay at code 0 reaches only the second read eye. It simulates 104 ns: 64
bits written and compared at the far-end pad, 71 bits driven by the DRAM end and 63 of them compared after the
demultiplexers. A run this short proves no error rate, and ngspice adds no device noise in transient. In that run
the lane took 1,178 s of CPU at tt and the psij bench 766 to 844 s a corner, and the whole `.ci/run` took 34
minutes on 8 cores. Neither bench is yet a run of a few minutes (see `signoff/pending`). The codes of the lane, `zq` and `psij` benches come from transistor code sweeps in
those benches, because the logic that finds them is not written yet.

## Running

Two commands set up a fresh machine and run the slice. The first runs the lane at the typical corner and prints
its figures (about 18 to 20 minutes of CPU on one core), the second passes the tests: the unit tests of the
measurements, then the whole sign-off run at every corner.

```
python3 -m pip install -r requirements.txt && make lane
python3 -m pip install -r requirements.txt && make check
```

`.ci/run` installs what it needs on a clean machine and then calls `make check`.

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice 45, xschem and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/slice.toml` runs every bench at the typical, slow and fast
corners and holds each figure to the specification. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is listed in `signoff/pending` with its reason, so the slice is not signed off yet.

The datasheet is in sections: `doc/tx.md` (write path and ZQ), `doc/rx.md` (samplers, demultiplexers, divider
and Vref DAC), `doc/strobe.md` (DQS receiver and delay line), `doc/channel.md` (channel, DRAM end and supply
networks), `doc/psij.md` (PSIJ budget of the read strobe path) and `doc/lane.md` (the lane). The design review
table is `doc/design_review.rst`, and `doc/notes/` keeps the design failures met so far with their causes and fixes.

## Repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaves, the channel, the DRAM end and the supply networks |
| `benches/` | command benches run by `signoff`, one per figure group |
| `kawddr/` | measurements (eye, TIE, PSIJ, pulse response), PRBS and bench helpers |
| `tests/` | unit tests; `tests/cases/` holds the inputs that we wrote |
| `doc/` | datasheet sections, design notes and the design review table |
| `signoff/` | configuration, the copy of the locked limits and the list of open items |
