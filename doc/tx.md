# Write path

The write path turns each 8-bit word from the logic into a 1.6 Gb/s NRZ stream at the DQ pad. Seven
ser_latch_mux stages form an 8:1 tree on the bench clocks ck200, ck400 and ck800. The last stage drives six
tx_predriver cells, and each of these drives one tx_slice. A slice is a 240 ohm POD driver with separate
pull-up and pull-down legs, so six slices give the 40 ohm driver and four pull-ups give the 60 ohm ODT. DQS
uses two copies of the same path (tx_dqs), and ZQ calibration uses slice replicas (zq_replica). Every cell is
an xschem schematic of sg13_lv devices and rsil with estimated wire loads. All figures below come from the
schematic (transistors). None comes from an extracted layout or the model.

## Serialiser

Each ser_latch_mux takes d0 and d1 into positive-edge flip-flops (transmission-gate master and slave with gated
keepers). The d1 flop feeds a latch that is open while ck is low. The output mux, two transmission gates into
an inverter, passes d0 while ck is low and the latched d1 while ck is high. Each mux input is therefore stable
for half a cycle before it is selected, and the output changes on both clock edges. Each stage buffers ck and
ckb with its own two-inverter chains.

| stage | cells | ck, ckb pins | inputs |
|---|---|---|---|
| 1 | 4 | ck200, ck200b | (d0, d4), (d2, d6), (d1, d5), (d3, d7) |
| 2 | 2 | ck400b, ck400 | stage 1 outputs in pairs |
| 3 | 1 | ck800b, ck800 | stage 2 outputs |

The bench clocks are in phase (rising edges together, 40 ps edges through 50 ohm). Stages 2 and 3 run on the
inverted clock, so their flops sample the middle of the previous stage's bit. The first-rank interleave makes
d0 leave first and d7 last.

A word is latched on a ck200 rising edge E. Its inputs must be stable across E, and the testbench changes them
2 UI before E. The stage-3 mux puts d0 on its output at the ck800 edge 10 UI after E, and the following bits
follow at 1 UI each. The pad crosses mid-level a fixed delay later (see Latency below), and the next word,
latched at E + 8 UI, follows without a gap.

## Pre-driver

The data input and odt go through one NOR (x = not (d or odt)), so ODT holds x low and the data never reaches
the legs. The pull-up legs are NAND gates of upgo with the static enables (pu_on for the base leg, pu_on and
pu_codeK for finger K), driving the PMOS gates pu_g6 to pu_g0 (active low). The pull-down legs are NOR gates
of dngo_b with the inverted static enables, driving pd_g6 to pd_g0 (active high). pu_on and pd_on switch a
whole side off, base leg included.

Each side engages only after the other is released. upgo rises only once x and the base pull-down gate are
both low, and dngo_b falls only once the delayed data (xd) and the base pull-up gate are both high. The
pull-down release waits two inverters (xd), because under POD the rising pad edge starts as soon as the
pull-down lets go. Leg gates are scaled with the leg they drive, down to minimum size.

| figure | tt | ss | ff |
|---|---|---|---|
| rise_delay_ps (d to pad) | 344 | 448 | 275 |
| fall_delay_ps (d to pad) | 360 | 473 | 278 |
| gap_rising_ps (pull-down released to pull-up engaged) | 141 | 202 | 101 |
| gap_falling_ps (pull-up released to pull-down engaged) | 116 | 163 | 85 |

These come from `PYTHONPATH=. python3 benches/tx_predriver.py` at each corner (schematic), run by hand like
benches/tx_dq.py below. The bench drives six pre-drivers and slices at the calibrated codes into 50 ohm to
VDDQ and 200 fF, with d driven through 200 ohm with 60 ps edges. Pad delays are taken at 72 % of VDDQ (the
mid-level of that load), and the gaps between the base gates at half VDDQ.

## Slice

Each side of tx_slice has a base leg and six binary fingers. A leg is a transistor in series with rsil, with
the transistor at the supply and the rsil at the pad, and about half of the leg's resistance in each at tt.
The base leg is 398 ohm at tt (199 ohm rsil) and finger K carries 2.15 % x 2^K of the base conductance, so
code 0 (base only) is the weakest setting and code 63 is 2.35 times stronger.

The finger weight was chosen from the corner spread of a leg. A leg moves about 2.0 : 1 from ss to ff (rsil
2.06 : 1, the transistor about 1.7 to 2.0 : 1), so the strongest code at ss must still reach 240 ohm while
the code that reaches 240 ohm at ff must be far enough from code 0 for a step of 2 % or less. A binary
finger set cannot give both a span of 2.3 and a first step (code 0 to 1) under 2 %, since that step equals
the LSB weight and the span is one plus 63 times it. We therefore give the LSB as the relative resistance
step at the calibrated code, the larger of its two neighbouring steps, which is what limits calibration.

| figure | tt | ss | ff |
|---|---|---|---|
| pull-up code 0 / code 63 (ohm) | 397 / 169 | 554 / 235 | 273 / 116 |
| pull-down code 0 / code 63 (ohm) | 394 / 167 | 556 / 237 | 293 / 124 |
| nominal code 32, pull-up / pull-down (ohm) | 235 / 234 | 328 / 330 | 162 / 174 |

These are single slices at half VDDQ from the zq bench's sweep of all 64 codes, which it writes as
slice_sweep.txt into its run folder. The sweep is one `.dc` of a single code source. Behavioural sources derive
the six bits from it ahead of the 1 kOhm code inputs, at exact logic levels at each integer code, and each code
starts from the previous code's solution.

## ZQ replicas

zq_replica holds three pre-drivers and three slices. One slice pulls up at pu_code against the reference
resistor on zq (240 ohm to VSSQ on the board). On the inner node a second pull-up at the same pu_code works
against a pull-down at pd_code. Both nodes are compared with VDDQ/2 (the comparator, an rx_sampler against
rx_vref_dac, is outside the block). en switches all three slices off.

## Ports

| block | port | direction | function |
|---|---|---|---|
| ser_latch_mux | d0, d1 | in | first and second bit of the pair |
| | ck, ckb | in | stage clock and its complement |
| | q | out | serial output, d0 while ck low, then d1 while ck high |
| | vdd, vss | supply | core supply |
| tx_predriver | d | in | serial data (1 pulls the pad up) |
| | odt | in | 1 turns the enabled pull-ups on and the pull-downs off, whatever d |
| | pu_on, pd_on | in | side enables, base leg included |
| | pu_code5..0, pd_code5..0 | in | finger codes, static |
| | pu_g6..0 | out | pull-up gates, active low, g6 the base leg |
| | pd_g6..0 | out | pull-down gates, active high, g6 the base leg |
| | vddq, vssq | supply | I/O supply |
| tx_slice | pu_g6..0, pd_g6..0 | in | leg gates from tx_predriver |
| | pad | inout | DQ pad |
| | vddq, vssq | supply | I/O supply |
| tx_dq | d0..d7 | in | word, d0 first out, latched on ck200 rising |
| | ck200, ck200b, ck400, ck400b, ck800, ck800b | in | bench clocks in phase, and complements |
| | odt_quad, pu_on_quad, pd_on_quad | in | controls of the four slices that terminate on read |
| | odt_pair, pu_on_pair, pd_on_pair | in | controls of the other two slices |
| | pu_code5..0, pd_code5..0 | in | calibrated codes, shared by the six slices |
| | pad | inout | DQ pad |
| | vdd, vss, vddq, vssq | supply | core and I/O supplies |
| tx_dqs | dt0..dt7, dc0..dc7 | in | true and complement words |
| | clocks, controls, codes | in | as tx_dq, shared by both halves |
| | pad_t, pad_c | inout | DQS pads |
| | vdd, vss, vddq, vssq | supply | core and I/O supplies |
| zq_replica | en | in | replicas on |
| | pu_code5..0, pd_code5..0 | in | codes under search |
| | zq | inout | ZQ pad, to the reference resistor |
| | inner | out | pull-up copy against pull-down |
| | vddq, vssq | supply | I/O supply |

## Calibrated impedance

The zq bench sweeps one slice over all codes, takes pu_code as the code whose ZQ-pad voltage lies nearest
VDDQ/2 against the 240 ohm reference, and then pd_code as the code whose inner-node voltage lies nearest
VDDQ/2. The logic's ZQ engine is not built yet, so this choice stands in for its search. Six slices at these
codes give pullup_ohm and pulldown_ohm at half VDDQ. odt_ohm has four slices with odt set and two slices with
pu_on = pd_on = 0 (one pre-driver and slice pair with m=4 and one with m=2), while d toggles every UI;
odt_dmod_pct is the largest change of the UI-averaged ODT current over eight UIs. off_leak_ua is the larger
supply current of a slice with both sides off and its pad at VDDQ/2. span_ratio is the smaller of the two
sides' weakest to strongest ratios, and lsb_pct the larger step at the code nearest 240 ohm.

| figure | tt | ss | ff |
|---|---|---|---|
| span_ratio | 2.355 | 2.348 | 2.356 |
| lsb_pct | 1.32 | 0.93 | 1.91 |
| pu_code | 30 | 61 | 6 |
| pd_code | 29 | 62 | 10 |
| pullup_ohm | 40.24 | 39.93 | 40.36 |
| pulldown_ohm | 40.44 | 39.83 | 40.19 |
| odt_ohm | 60.36 | 59.90 | 60.54 |
| odt_dmod_pct | 0.0002 | 0.0004 | 0.0001 |
| off_leak_ua | 0.0006 | 0.0027 | 0.0002 |

All from `signoff sim signoff/slice.toml zq --corner X`, schematic. The bench takes 121 s of CPU at tt, 119 s
at ss and 108 s at ff. It took 525 to 695 s with an `op` from scratch for each code and six separate ODT slices
(see the design note on the zq sweep's convergence). The specification's rows (36 to 44 ohm, 54 to 66 ohm) are met at every
corner. The ODT current does not move with d because odt holds x low at the first gate of the pre-driver. At ss
the calibrated codes sit two and one steps below the strongest code.

## Pattern and latency

benches/tx_dq.py calibrates as above, then sends two warm-up words and 40 bits of PRBS7 through tx_dq. With
no argument the pad drives 50 ohm to VDDQ and 200 fF. With the argument `channel` the pad drives the DQ
channel model into 60 ohm to VDDQ at the far end. It prints the bit errors against the sent bits, the
latency, the eye and the energy per bit from the slice's own VDD and VDDQ (the termination's supply is
separate). The bench is not in signoff/slice.toml yet, so it was run by hand with the corner header that
signoff writes.

| load | corner | bit errors (of 40) | latency (UI) | eye height (mV) | eye width (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|---|
| 50 ohm to VDDQ, 200 fF | tt | 0 | 11.02 | 666 | 0.96 | 1.00 |
| 50 ohm to VDDQ, 200 fF | ss | 0 | 11.38 | 639 | 0.95 | 0.94 |
| 50 ohm to VDDQ, 200 fF | ff | 0 | 10.77 | 703 | 0.99 | 1.07 |
| channel, 60 ohm to VDDQ at the far end | tt | 0 | 12.25 | 420 | 0.86 | 1.01 |
| channel, 60 ohm to VDDQ at the far end | ss | 0 | 12.61 | 390 | 0.77 | 0.94 |

Each row is `PYTHONPATH=. python3 benches/tx_dq.py` (with `channel` for the last two rows) at that corner,
schematic. At ss the far-end eye is above the design target of 300 mV and 0.65 UI, before supply noise and
jitter.

Latency is the start of bit d0 at the pad (the eye centre less half a UI) after the ck200 rising edge that
latches its word. It is 10 UI of serialiser pipeline plus the delay of the last mux, the pre-driver and the
slice, about 1.0 UI at tt (640 ps), 1.4 UI at ss and 0.8 UI at ff. The channel rows add the flight time.
These runs have no supply network, no neighbours and no clock jitter, so the lane's write eye will be
smaller. 40 bits prove no error rate.

The six pre-driver and slice pairs in tx_dq share data and codes, and switch in two groups on read: the
four that terminate and the two that only drive. Each group is therefore one pair with m=4 or m=2.
`signoff sim signoff/slice.toml tx_dq --corner tt` printed the same figures to four digits with the grouped
pairs as with six separate pairs (665.6 mV, 0.9599 UI, 0.9975 pJ/bit, 0 errors in 40 bits), in 652 s of CPU
against 944 s, both on a machine busy with other simulations.

## Not done

- The write eye at ss is taken from 40 bits into the channel model alone, not from the lane.
- No Monte Carlo mismatch run of the finger weights or of the interlock.
- PSIJ of the launch path (last ser_latch_mux, tx_predriver, tx_slice) is not extracted yet.
- benches/tx_dq.py and benches/tx_predriver.py have no entry in signoff/slice.toml, so signoff does not run
  them.
