# Read strobe path

The read strobe path turns the DRAM's differential DQS into the two sampling clocks of the byte.
rx_dqs_receiver compares DQS_t with DQS_c and gives a full-swing strobe. dqs_delay_line delays it
by a code from the logic and splits it into clk_rise, which rises after a rising DQS edge, and
clk_fall, which rises after a falling DQS edge. Each clock drives the eight samplers of its edge
and one half of rx_strobe_divider, which makes the demultiplexer clocks. The level rx_dqs
(hand-written SPICE) holds the three blocks and the estimated route of both clocks across the byte.

All figures below come from the schematics (transistors with kit junction models and estimated
wire loads). The delay line is not drawn yet, so the specification's delay rows, which are stated
on the extracted layout, are shown here on the schematic.

## Ports

| block | ports | supply |
|---|---|---|
| rx_dqs (spice) | dqs_t dqs_c en row7..row0 col15..col0 rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss | VDD |
| rx_dqs_receiver | dqs_t dqs_c en out vdd vss | VDD |
| dqs_delay_line | in row7..row0 col15..col0 clk_rise clk_fall vdd vss | VDD |
| rx_strobe_divider | clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss | VDD |

- en is active high and is asserted in the read preamble. With en low the tail is off, no current
  flows and out is held low, which matches the preamble level of DQS (DQS_t low).
- With en high and both inputs at the same level (bus idle and terminated) out is undefined, so en
  must not be asserted before the DRAM drives the preamble.
- Codes are static levels. A new code is settled about 400 ps after its bits change.

## Receiver

An NMOS pair (4 um each) with a tail switch on en feeds two PMOS diode loads. Each diode is mirrored
with a gain of 2, one side directly onto the output node and the other through an NMOS mirror of
gain 1.5, so the node is pushed and pulled with near-equal strength. One inverter then gives out.
The receiver takes about 85 ps at tt with POD levels of 0.4 VDDQ to VDDQ, and its two edges differ
by less than 3 ps at every corner.

## Delay line

Eight inverters (Wn 3 um, Wp 6.5 um) drive the nodes n1 to n8. Each node carries 16 unit cells
(one cell on n6 is not fitted, 127 in all). A cell is a 2.3 um by 2.3 um cap_cmim (8.3 fF) with
its top plate on the node. Its bottom plate goes through a 0.3 um NMOS, whose gate is tied high,
to a middle node. The middle node is pulled low by the cell's row and column switches in series
or by the next row's switch, and held high by two 0.3 um PMOS otherwise. An on cell therefore
has its bottom plate at ground and loads both edges with the whole cap (design-review case DR6).
An off cell has its bottom plate floating above VDD - Vt and loads the node with one small
junction only, whether its row is filling or not yet reached.

Unit caps go to the nodes in the order n1, n2, n7, n8 for codes 1 to 64 and n3, n4, n5, n6 beyond,
so consecutive codes load odd and even nodes in turn. A cap on an odd node slows the falling
output of that stage for a rising strobe and its rising output for a falling strobe, and a cap on
an even node does the opposite, so rise and fall delay never part by more than one step.

n8 is in phase with the strobe. clk_rise is taken from n8 through two inverters and clk_fall
through three. The first inverter of the rise path is smaller than that of the fall path, which
matches the two paths with the byte's load. Each output inverter (10 um and 20 um) drives eight
sampler clocks, one divider input and 60 fF of route.

## Delay code

The code k (0 to 127) is the number of unit caps switched on. Unit u sits in row u // 16 and column
u % 16 and is on when u < k. Row bit r is asserted when k >= 16 r, so row0 is asserted for every
code. Column bit c is asserted when c < k mod 16, so col15 is never asserted. A cell in row r and
column c is on when row r is asserted and either column c or row r + 1 is asserted.
`kawddr.delay_code.levels(k)` gives the levels for a code, and the lane and the logic use it.

| code | rows asserted | columns asserted | caps on | node of the last cap |
|---|---|---|---|---|
| 0 | row0 | none | 0 | |
| 1 | row0 | col0 | 1 | n1 |
| 2 | row0 | col0, col1 | 2 | n2 |
| 3 | row0 | col0..col2 | 3 | n7 |
| 4 | row0 | col0..col3 | 4 | n8 |
| 15 | row0 | col0..col14 | 15 | n7 |
| 16 | row0, row1 | none | 16 | n8 |
| 17 | row0, row1 | col0 | 17 | n1 |
| 64 | row0..row4 | none | 64 | n8 |
| 65 | row0..row4 | col0 | 65 | n3 |
| 127 | row0..row7 | col0..col14 | 127 | n5 |

## Stages

The path is a plain chain of CMOS stages, so the PSRR of each can be taken in each static state.
The states below hold while the strobe (out of the receiver) is low, and every node inverts with
the strobe high.

| stage | devices | input | output | output with strobe low |
|---|---|---|---|---|
| receiver input stage | M1 to M10 | dqs_t, dqs_c | a | high |
| receiver output | M11, M12 | a | out (line in) | low |
| line stage 1 to 8 | MP1/MN1 to MP8/MN8 | in, n1 .. n7 | n1 .. n8 | n1 high, n2 low, alternating, n8 low |
| rise path 1 | MPR1, MNR1 | n8 | r1 | high |
| rise path 2 | MPR2, MNR2 | r1 | clk_rise | low |
| fall path 1 | MPF1, MNF1 | n8 | f1 | high |
| fall path 2 | MPF2, MNF2 | f1 | f2 | low |
| fall path 3 | MPF3, MNF3 | f2 | clk_fall | high |

## Testbench

The delay bench drives DQS_t and DQS_c at 800 MHz between 0.4 VDDQ and VDDQ with 40 ps edges
through 24 ohm (the DRAM's 40 ohm driver against the 60 ohm ODT) into 200 fF of pad and ESD.
rx_dqs carries eight rx_sampler instances on each clock (one instance with m=8, inputs held near
vref) and the divider with its outputs loaded. The code bits come from PWL sources through 1 kohm.
Every one of the 128 codes is simulated. Codes 0 to 63 and 64 to 127 each run as one transient with
a fixed 10 ps maximum step (trapezoidal, KLU, reltol 3e-3). A run keeps only the five vectors that
it reads, and it stops at the next code change after its last code. Each code holds for two strobe
cycles, or three where its estimated delay would keep the measured falling edge in the line at the
next change (from two short runs at codes 0 and 127). A code is set 450 ps before the DQS rising
crossing that is measured, and the next falling crossing gives the fall delay. Each delay runs from
the DQS differential crossing to the mid-supply crossing of the rising clock output, edges being
paired in order, and the bench stops if the measured falling edge has not left n8 before the next
code change. All rise and fall delays go to delay_codes.csv in the run folder. A corner takes 29
minutes of CPU at ss, 24 at tt and 25 at ff. A longer step moves every delay by picoseconds
(see the design note on the delay bench's run time).

## Figures

Delay bench at each corner inside the clean-clone `.ci/run` of commit 63f81bb, schematic, all 128 codes.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| delay range, code 127 minus code 0 (ps) | 837 | 1277 | 526 | at least 500 at ff (specification), 570 at ff (target) |
| largest step (ps) | 11.6 | 18.7 | 7.4 | at most 20 at ss (specification), 14 at ss (target) |
| smallest step (ps) | 3.0 | 2.5 | 2.0 | above 0, monotonic (specification) |
| largest rise-fall difference (ps) | 8.1 | 11.0 | 3.3 | at most 15 at ss (target, DR6) |
| insertion delay at code 0 (ps) | 519 | 725 | 380 | at most 250 at ss (target) |
| rise / fall delay at code 0 (ps) | 516 / 519 | 724 / 725 | 377 / 380 | |
| rise / fall delay at code 127 (ps) | 1358 / 1357 | 2001 / 2011 | 907 / 905 | |
| code for 312.5 ps above code 0 | 51 | 34 | 80 |  |

- range_ps is the smaller of the rise and fall ranges, max_step_ps and min_step_ps are the worse
  of the two edges, and rise_fall_max_diff_ps is the largest |rise - fall| over all codes.
- half_ui_code is the code whose delay above code 0 (mean of both edges) is nearest 312.5 ps.

## Not met

- Insertion delay: 738 ps at ss against the 250 ps design target at ss. The architecture cannot reach
  it in this process, and design-review case DR1 assumed it.
- Largest step at ss: 19.1 ps against the 14 ps design target. The specification's 20 ps is met
  with little margin, and the causes are in the design notes.
- Range at ff: 526 ps against the 570 ps design target (the specification's 500 ps is met).
  Larger caps lose strobe pulses at ss with every cap on.
- The delay bench takes 29 minutes of CPU at ss, which with the lane sets the sign-off run's wall time. Every code needs two
  to three 800 MHz cycles of a deck of about 1000 transistors at a 10 ps step. A 20 ps step
  moves every delay by 3 to 4 ps and still saves less than half (see the design note on the delay bench's run time).
- The delay line is not drawn, so no figure here comes from an extracted layout.
