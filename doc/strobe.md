# Read strobe path

The read strobe path turns the DRAM's differential DQS into the two sampling clocks of the byte and
the demultiplexer clocks. rx_dqs_receiver compares DQS_t with DQS_c, and dqs_flush, its output
stage, gives a full-swing strobe into which it can join flush pulses after a burst. The receiver's
enable is the read gate. dqs_delay_line delays the strobe by a coarse setting and a fine code
from the logic and splits it into clk_rise, which rises after a rising DQS edge, and clk_fall, which
rises after a falling DQS edge. Each clock drives the eight samplers of its edge and one half of
rx_strobe_divider, whose four outputs clock the byte's sixteen demultiplexers. The level rx_dqs
(hand-written SPICE) holds the four blocks and the routes of the six strobe nets across the byte.

The delay line is drawn, and every bench that carries it simulates its extracted netlist (capacitance
only). The section Schematic and extracted line gives the delay rows on both. The other figures below
come from the schematics (transistors with kit junction models and estimated wire loads), as each
names its run.

## Ports

| block | ports | supply |
|---|---|---|
| rx_dqs (spice) | dqs_t dqs_c en flush_en ck800 coarse row7..row0 col15..col0 rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss | VDD |
| rx_dqs_receiver | dqs_t dqs_c en out_b vdd vss | VDD |
| dqs_flush | strobe_b flush_en ck800 strobe vdd vss | VDD |
| dqs_delay_line | in coarse row7..row0 col15..col0 clk_rise clk_fall vdd vss | VDD |
| rx_strobe_divider | clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss | VDD |
| rx_demux | d ck2 ck4 q3 q2 q1 q0 vdd vss | VDD |

- en is the read gate, active high. With en low the tail is off, no current flows and out_b is held
  high, so the strobe is low, which matches the preamble level of DQS (DQS_t low). The logic opens it in the static part
  of the read preamble, timed on the undelayed strobe, so neither the coarse setting nor the fine
  code moves it.
- With en high and both inputs at the same level (bus idle and terminated) out_b is undefined, so en
  stays low until the DRAM drives the preamble.
- flush_en is asserted by read_gate for FLUSH UI after the gate closes, and ck800 is the byte's
  800 MHz DQ clock. Each ck800 high phase in that window becomes one strobe pulse.
- rst is released while the gate is still closed, so the first gated edge starts the dividers.
- coarse and the code bits are static levels, and the logic changes every bit of a code on one
  clock edge. A new code has settled by the first strobe edge that reaches the line 450 ps after its
  bits change (within 0.2 ps of the held code at ss). In training the strobe is idle while the code
  changes, and the first edge of the next read comes at least one read latency later.

## Receiver

An NMOS pair (4 um each) with a tail switch on en feeds two PMOS diode loads. Each diode is mirrored
with a gain of 2, one side directly onto the output node and the other through an NMOS mirror of
gain 1.5, so the node is pushed and pulled with near-equal strength. A 0.5 um PMOS on en holds the
node high while the gate is closed. That node is the receiver's output out_b, low while DQS_t is
high, and dqs_flush drives the line from it.

## Flush stage

dqs_flush is the strobe path's output stage. It takes the place of the inverter that used to end the
receiver, so the strobe passes the same number of stages, and it joins the flush pulses into the
strobe ahead of the delay line:

    strobe = NOT out_b OR (flush_en AND ck800)

After the postamble the DRAM's strobe stops low and out_b is held high, so the flush pulses are the
only edges that reach the line, the dividers and the demultiplexers.

- Output stage. A NAND of out_b and flush_b drives the line input. The out_b PMOS keeps the former
  inverter's 4 um, so the rising strobe keeps its drive. The two series NMOS are 4 um each, twice
  the former 2 um, with out_b on the device next to the output. The flush_b PMOS is 2 um, because
  only the flush pulses use it.
- Latch. A transmission-gate latch (0.5 um NMOS, 1 um PMOS, weak 0.3/0.5 um feedback) passes
  flush_en while ck800 is low and holds it while ck800 is high. Each flush pulse is therefore a
  whole ck800 high phase, whichever ck800 edge flush_en changes on. read_gate changes flush_en on
  the rising edge when the gate closes on an even UI and on the falling edge when it closes on an
  odd one. Without the latch a change on the rising edge would leave a runt pulse as wide as the
  logic's clock to output.
- Flush NAND. A 2 um NAND of the latched flush_en and ck800 gives flush_b, which drives both flush
  gates of the output stage. ck800 sits at the foot of its stack, away from flush_b.
- During a burst flush_en is low and flush_b is held high by its PMOS, so ck800 only switches the
  latch, the clock inverter and the foot device. Every bench that times the strobe path (delay,
  psij, line, the lane's strobe sweep) runs ck800 at 800 MHz with its rising edges at the DQS_t
  rising crossings, so that coupling is in its figures. The psij bench takes ck800 from a clean
  source, so the clock's own supply sensitivity is not in it.

read_gate asserts flush_en for FLUSH = 12 UI from the ck800 edge that closes the gate, which gives
six pulses. With the read preamble's toggles ahead of bit 0 the burst's 80 bits need eleven FIFO
words, and the eleventh is written on clk_rise edge 48, which the DRAM's 43 clk_rise edges and six
flush pulses reach (design note on the eleventh word). rd_fifo writes on the falling edge of rd_clk
(ck4_rise), two UI after the fall demultiplexer's outputs change, and the lane takes every word at
that edge and judges its setup and hold (doc/lane.md). div_rst stays released for DRAIN = 12 UI after
the flush window, while the flush pulses cross the longest delay setting.

The flush bench now runs outside CI (`make flush`, corners/flush.toml), because the lane carries every
burst through the flush stage into the FIFO. With six pulses, four toggles and the DRAM releasing DQS
after a 3 UI postamble, `signoff sim signoff/slice.toml flush` at commit cd8a6a2 (before the bench
moved to corners/flush.toml) gave six flush pulses with no runt at tt, ss and ff, 0 errors in the 16
bits of the last word at each corner, added insertion of 9.455 / -6.74, 13.37 / -3.87 and
8.026 / -4.018 ps (rise / fall), and 400, 358 and 444 s of CPU.

The runs below came before, with three flush pulses and the FIFO on rd_clk's rising edge.

Flush bench (see Testbench), schematic cells with the extracted delay line:

| figure | tt | ss | ff |
|---|---|---|---|
| added insertion at coarse low code 0, rise / fall (ps) | 9.5 / -5.7 | 14.1 / -5.0 | 8.0 / -5.0 |
| strobe delay at coarse low code 0, rise / fall (ps) | 1212.7 / 1229.7 | 1717.1 / 1721.4 | 868.2 / 887.8 |
| strobe delay at coarse high code 127, rise / fall (ps) | 2581.7 / 2609.8 | 3780.2 / 3804.0 | 1763.2 / 1791.8 |
| flush pulses at clk_rise and at clk_fall, each setting | 3 and 3 | 3 and 3 | 3 and 3 |
| lowest flush pulse at clk_rise or clk_fall (V) | 1.200 of 1.200 | 1.140 of 1.140 | 1.260 of 1.260 |
| last word, errors in bits over both settings | 0 in 16 | 0 in 16 | 0 in 16 |
| clk_rise edge from which the outputs hold the last word | 11 | 11 | 11 |
| CPU (s) | 424 | 449 | 513 |

- tt: `signoff sim signoff/slice.toml flush --corner tt -j 1` at commit 9798f80, ss the same at
  commit 4386e7f and ff at commit 01d1704 (the bench unchanged since aa6c369 but for one printed
  line).
- The added insertion is the delay with dqs_flush less the delay with the former 4/2 um inverter on
  the same line and loads. The rising strobe is 8 to 14 ps slower because the output node carries
  two more drains, and the falling one is 5 to 6 ps faster through the two 4 um NMOS. The insertion
  at code 0, the later of the two edges, came down by 5.0 to 5.7 ps.
- The demultiplexer outputs take the last word after clk_rise edge 10 and hold it from edge 11,
  one edge before the lane reads it, at both settings and every corner. rd_clk (ck4_rise) rises
  after clk_rise edges 2, 6 and 10, and at tt the fall demultiplexer's outputs change on the rise
  after edge 10, so the read FIFO's write edge coincided with the fall outputs taking each word. The
  FIFO now writes on the falling edge, which the lane judges.
- The psij bench finds the flush stage in its chain, xstrobe.strobe_b and then xstrobe.strobe (39.3
  ps rising and 37.7 ps falling at tt), and lists it in the per-stage form. At tt it trained coarse
  low and code 68 and gave 2.866 ps/mV at its peak, error_pct 15.46 % and stage_error_pct 14.27 %,
  in 1,860 s of CPU (`signoff sim signoff/slice.toml psij --corner tt -j 1` at commit 4386e7f).
  Its static states and PSRR runs hold ck800 low, and its runs with DQS toggling run it.

## Delay line

The line is drawn as a hierarchy that the layout will follow.

| sub-symbol | content |
|---|---|
| dqs_delay_coarse | select inverter, bypass NAND, gated chain of thirteen plain inverters, output NAND |
| dqs_delay_stage | one line inverter (Wn 3 um, Wp 6.5 um) |
| dqs_delay_unit | 2.4 um cap_cmim (9.0 fF), top plate on the node, 0.3 um bottom plate switch, 4.5 um row, column and next-row switches |
| dqs_delay_driver | two inverters to clk_rise and three to clk_fall |

The coarse section drives sixteen stages. The node of each stage carries eight unit cells, placed
as one instance array (xunitK[7:0]) with the column bits as a bus. Seven minimum inverters make the
hold-high level of each row from the next row's bit. The last node (n16) is in phase with the
strobe and feeds the drivers.

A cell's bottom plate goes through a 0.3 um NMOS, whose gate is tied high, to a middle node. The
middle node is pulled low by the cell's row and column switches in series or by the next row's
switch, and held high by two 0.3 um PMOS otherwise. An on cell therefore has its bottom plate at
ground and loads both edges with the whole cap (design-review case DR6). An off cell has its bottom
plate floating near VDD - Vt and loads the node with one small junction only.

The row, column and next-row switches are 4.5 um each. A cell in the row that is filling reaches
ground through the row and column switches in series, and once its row is full through the
next-row switch, with its column switch in parallel while that column bit is asserted. Each cap
loads its node a little more with less resistance in series, so the three paths must stay close.
At 4.5 um they differ by 210 ohm or less at ss, against 630 ohm with the earlier 1.5 um switches,
which made the step at each row end stand out (see Row ends below). The plate switch stays at the
minimum width, because its junction loads the node through every off cell.

Row r puts its even columns on an odd node near one end of the line and its odd columns on an even
node near the other end. Consecutive codes therefore load odd and even nodes in turn, so rise and
fall delay never part by more than one step, and the skew that the two ends add with load (of
opposite sign) cancels every two codes.

| row | even columns, odd columns | row | even columns, odd columns |
|---|---|---|---|
| 0 | n1, n16 | 4 | n5, n12 |
| 1 | n15, n2 | 5 | n11, n6 |
| 2 | n3, n14 | 6 | n7, n10 |
| 3 | n13, n4 | 7 | n9, n8 |

Column 15 of row 7 (on n8) is a dummy cell with its column tied low, so every node carries eight
cells and code 127 is the largest. With eight cells a node, a node at full code carries half the
load of the earlier eight-node line, and the first pulse of a read preamble keeps its width at ss
(design-review case RV8).

## Coarse setting

With coarse low the strobe passes through the bypass NAND and the output NAND. With coarse high it
passes through a NAND gate, thirteen plain inverters, a second NAND gate and the output NAND, about
300 ps more at ff. The gate NAND holds the chain still while it is bypassed. The logic trains the
coarse setting as an outer loop, like the bit alignment, and never folds it into the fine code,
because the coarse group and the fine line scale differently over the corners. Each fine sweep
therefore stays monotonic.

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
| 2 | row0 | col0, col1 | 2 | n16 |
| 16 | row0, row1 | none | 16 | n16 |
| 17 | row0, row1 | col0 | 17 | n15 |
| 64 | row0..row4 | none | 64 | n4 |
| 65 | row0..row4 | col0 | 65 | n5 |
| 127 | row0..row7 | col0..col14 | 127 | n9 |

## Delay line layout

The line is drawn by one Magic script, layout/dqs_delay_line.tcl, which `make layout` runs in batch
to write build/gds/dqs_delay_line.gds. Devices come from the kit's generators and every wire is
drawn by the script. The script ends with Magic's own DRC and writes no GDS when it counts an error.
The unit's sizes are variables at the top of the script, and the unit's height, the cap's place and
the node's wiring follow them.

We place the sixteen stages left to right in signal order, one column each:

- The stage inverter sits at the top of its column. Its node runs down the column on a Metal4
  spine, with a TopMetal1 patch over each cap and a Metal4 shield under each bottom plate. The next
  stage's input comes off the node on Metal5.
- Unit j of a stage sits in unit row j. Every other unit row is flipped, so neighbouring rows share
  their vss and vdd rails and the taps under them.
- Each unit row carries two column wires on Metal3, col 2j and col 2j+1. A unit on an odd node taps
  the first and a unit on an even node the second. The dummy cell of n8 has its column tied to vss.
- row, next and high of a stage run down the column on Metal2 to a bus of fifteen Metal3 lines
  (row0..row7, high0..high6) under the array. Stages 8 and 9 take next from vss and high from vdd
  at the nearest rails. The seven row-high inverters sit under the bus.
- The coarse section (turned over) stands above stages 1 to 6 and the drivers above stages 15 and
  16, both on the stage band's vdd rail. line_in and n16 reach them on Metal5.

| unit cell | drawn |
|---|---|
| cap | cap_cmim 2.4 um at the cell's foot, bottom plate (Metal5, 3.6 um square) over the switches |
| NMOS row | MF, MR, MC (4.5 um, one finger) over the vss rail, MA (0.3 um) at the right with the plate's via stack |
| PMOS row | MQ, MH (0.3 um) in an n-well under the vdd rail, gates shared in poly with MR and MC |
| node | TopMetal1 over the cap's contact, down to the Metal4 spine; Metal4 shield under the plate |
| taps | one substrate tap and one well tap on the cell's edges |
| pitch | 4.6 um by 7.05 um |

The shield keeps the bottom plate's field off the fixed wires under it. Without it an off cell's
plate coupled about 0.7 fF to vss, the code bus and the supplies, which loaded code 0 and cost 90 ps
of range at ff. The shield turns most of that into 1.5 fF from plate to node, which only adds to the
cap. The design note on the plate's wiring has the runs.

The figures below come from the layout at commit 5106915, checked by signoff (drc, lvs and pex) on
a configuration that lists dqs_delay_line alone. The range and insertion come from the line bench of
the line's own configuration (benches/line.py at 2a5d812, extracted netlist, `signoff sim` at ff).

| figure | value |
|---|---|
| size | 75.2 um by 94.6 um, 7,114 um² |
| devices | 996: 768 MOS and 128 caps in the units, 32 in the stages, 44 in the coarse section, 10 in the drivers, 14 in the row-high inverters |
| unit cells | 128, one of them the dummy |
| Magic DRC | 0 errors |
| KLayout DRC (kit deck) | no violation |
| LVS | 996 devices and 30 ports match |
| wiring capacitance | 2,110 fF |
| range at ff | 551.6 ps (rise 555.7 ps) |
| insertion at ff, DQS to clock | 826.7 ps |
| script run | 3 to 4 s |
| extraction and match | 6 s (`signoff extract`) |
| signoff drc, lvs and pex | 15 s, 6 s and 6 s |

Each inner node (n2 to n15) carries 32.3 fF of wiring where the schematic had 4 fF: 12.0 fF to its
units' bottom plates through the shields, 8.7 fF to its two neighbouring nodes, 3.6 fF to the
column wires under the shields, 3.0 fF to vss, 2.0 fF to vdd and 1.3 fF to the row lines. n1 carries
30.4 fF and n16 32.8 fF, with one neighbour each and the periphery's wires instead. Note that
neighbouring nodes switch in opposite directions, so their coupling counts up to twice while both
edges overlap. Each bottom plate carries 2.6 fF: 1.5 fF to its own node, 0.6 fF to the plates of
the neighbouring units, 0.25 fF to vss and 0.2 fF to everything else.

![The delay line's layout, drawn from the GDS by tools/plot_layout.py (make views)](img/dqs_delay_line_layout.png)

## Extracted line with the flush stage

The clean-clone `.ci/run` of 9ab6f79 (2026-12-21) is the last whole run, the first with dqs_flush in
place of the receiver's output inverter. Its delay bench simulated the extracted line at every corner.

| figure | tt | ss | ff | row, limit |
|---|---|---|---|---|
| range (ps) | 883.7 | 1369 | 551.5 | delay_range, at least 500 at ff |
| largest step (ps) | 9.019 | 14.63 | 5.467 | delay_step, at most 20 at ss |
| smallest step (ps) | 4.679 | 7.122 | 2.915 | delay_monotonic, above 0 |
| rise-fall difference (ps) | 9.436 | 22.09 | 7.537 | delay_rise_fall_skew, at most 15 at ss (missed) |
| insertion at code 0 (ps) | 1158 | 1655 | 828.8 | strobe_insertion, at most 250 at ss (missed) |
| coarse step (ps) | 484.2 | 694.6 | 342.7 | |
| eye-centre margin (ps), coarse, alignment | 366.1, 0, 2 | 667.2, 0, 3 | 200.5, 0, 1 | delay_centre_margin, at least 100 |
| narrowest first preamble pulse (ps) | 552.4 | 456.8 | 567.5 | no pulse lost |
| CPU of the delay bench (s) | 3,453 | 3,815 | 2,820 | |

The centre margins of this run come from the earlier search over every alignment that the sweeps
span, which the next section replaces. The rise-fall difference at ss grew from 11.83 ps (9671df1,
table below) to 22.09 ps. The flush stage's
output NAND delays the rising strobe edge by 14.1 ps and advances the falling one by 5.0 ps at ss against
the former inverter (flush bench, `signoff sim` at 4386e7f), and its sizes have not been balanced yet.
The tables below are the runs before the flush stage.

## Centre margin at the logic's alignments

The delay bench now picks the centre as read_centring does, over the alignments that phy_ctrl
trains, and runs its decks two at a time. We ran it at ss on the extracted line, first at 1bff208
with LARGEST_ALIGNMENT 2 and again at a1d9f8f, where the logic trains alignment 3, and then at tt
and ff at a1d9f8f.

| figure | ss, 9ab6f79 (clean clone) | ss, 1bff208 | ss, a1d9f8f | tt, a1d9f8f | ff, a1d9f8f | row, limit |
|---|---|---|---|---|---|---|
| largest alignment trained | 2 | 2 | 3 | 3 | 3 | |
| range (ps) | 1369 | 1369 | 1369 | 883.7 | 551.5 | delay_range, at least 500 at ff |
| largest step (ps) | 14.63 | 14.63 | 14.63 | 9.019 | 5.467 | delay_step, at most 20 at ss |
| smallest step (ps) | 7.122 | 7.122 | 7.122 | 4.679 | 2.915 | delay_monotonic, above 0 |
| rise-fall difference (ps) | 22.09 | 22.09 | 22.09 | 9.436 | 7.537 | delay_rise_fall_skew, at most 15 at ss (missed) |
| insertion at code 0 (ps) | 1655 | 1655 | 1655 | 1158 | 828.8 | strobe_insertion, at most 250 at ss (missed) |
| coarse step (ps) | 694.6 | 694.6 | 694.6 | 484.2 | 342.7 | |
| narrowest first preamble pulse (ps) | 456.8 | 456.8 | 456.8 | 552.4 | 567.5 | no pulse lost |
| trained run, coarse low | | alignment 2, codes 0 to 34, clipped | alignment 3, codes 36 to 91, closed | alignment 2, codes 32 to 119, closed | alignment 1, codes 0 to 118, clipped | |
| eye-centre margin (ps), coarse, alignment | 667.2, 0, 3 (every alignment) | 42.22, 0, 2 | 667.2, 0, 3 | 366.1, 0, 2 | 200.5, 0, 1 | delay_centre_margin, at least 100 |
| CPU of the delay bench (s) | 3,815 | 3,617 | 3,227 | 2,746 | 2,438 | |
| wall time of the delay bench (s) | 3,815 or more | 1,922 | 1,647 | 1,415 | 1,271 | |

- Our runs are `signoff sim signoff/slice.toml delay --corner CORNER` with other simulations keeping
  the load average at 8 to 10 on the eight cores, so their CPU figures differ by the load.
- Every figure but the centre margin is the same to the last printed digit in the three ss runs, so
  the decks side by side move nothing. At tt and ff every figure, the centre margin included, equals
  the clean-clone run of 9ab6f79, which took 3,453 and 2,820 s of CPU there one deck at a time.
- At 1bff208 training finds no closed run, so it takes the clipped run of alignment 2 (code 17),
  whose eye centre lies 42.22 ps after code 0. The design note on the centre past the trained
  alignments has the case.
- At a1d9f8f alignment 3 closes at coarse low (the eye from 2,009.6 to 2,634.6 ps at the samplers)
  and training takes code 63. At coarse high alignment 3 gives codes 0 to 27, clipped. Design-review
  case RS2 gives codes of about 39 to 73 for the narrower data eye, which lie inside the bench's
  whole-UI run.
- At tt alignment 2 closes at coarse low and training takes code 75. Its eye ends 54 ps before
  code 127, and the narrower data eye ends earlier still, so training sees the run closed too.
- At ff no run closes. Training takes the widest clipped run, alignment 1 at coarse low (codes 0 to
  118, code 59), and the eye centre lies 200.5 ps after code 0. The sampling point there is the
  lane's read_centre_offset row to judge.

## Schematic and extracted line

The delay bench at every corner in the clean-clone run of 9671df1 simulated the extracted line; the
schematic columns are the clean-clone run of e40b4bc (1.5 um unit switches, estimated wire loads;
skew and insertion from bdf9bd0) and run D at ss (4.5 um switches, estimated wire loads). The
extracted line carries 2,110 fF of wiring, 32.3 fF on each inner node where the schematic had 4 fF.

| figure | tt, schematic | tt, extracted | ss, schematic (run D) | ss, extracted | ff, schematic | ff, extracted | row, limit |
|---|---|---|---|---|---|---|---|
| range (ps) | 852 | 883.8 | 1367 | 1370 | 530 | 551.6 | delay_range, at least 500 at ff |
| largest step (ps) | 12.0 | 9.117 | 14.67 | 14.66 | 7.4 | 5.663 | delay_step, at most 20 at ss |
| smallest step (ps) | 3.5 | 4.682 | 5.245 | 7.132 | 2.0 | 2.957 | delay_monotonic, above 0 |
| rise-fall difference (ps) | 10.3 | 7.175 | 12.62 | 11.83 | 5.1 | 3.694 | delay_rise_fall_skew, at most 15 at ss |
| insertion at code 0 (ps) | 834 | 1157 | 1165 | 1650 | 609 | 826.7 | strobe_insertion, at most 250 at ss (missed) |
| coarse step (ps) | | 484.8 | 605.2 | 701 | | 344.1 | |
| eye-centre margin (ps), coarse, alignment | 415.0 | 362.9, 0, 2 | 551.9, 1, 3 | 672.4, 0, 3 | 112.4 | 202.5, 0, 1 | delay_centre_margin, at least 100 |
| narrowest first preamble pulse (ps) | | 570.4 | 531.8 | 505.8 | | 581.7 | no pulse lost |
| CPU of the delay bench (s) | | 3,018 | 3,079 | 3,335 | | 2,546 | |

The extracted step at ss keeps 27 % of margin to the specification's 20 ps, and the range at ff 10 %
above its 500 ps. The node wiring adds about 40 % to the insertion delay at every corner, because it
loads every stage whatever the code, while the switched part of each unit grows only by the plate's
shield coupling. At ss the insertion of 1650 ps puts the centre of alignment 2 47 ps after code 0 at
coarse low. With alignments up to 2 the logic therefore centred a clipped run near the start of the
sweep (code 8 at coarse low in the lane at ss, `signoff sim` at 9effa22), and it now trains
alignment 3 for a closed run.

## Row ends

With the 1.5 um switches of e40b4bc the delay bench gave its largest step at ss where row 0 filled
(code 15 to 16, 19.74 ps rise and 18.41 ps fall) and the next largest where row 1 filled (31 to 32,
16.5 ps), while the row ends higher up stepped less than the codes beside them (7.9 ps from 111 to
112). `benches/delay_settle.py` tells a code change that has not settled from a steady difference.
It runs the delay bench's strobe path and byte loads, holds each code of a list for a number of
strobe cycles, changes every bit at once 450 ps ahead of a rising DQS crossing as the bench does,
and prints the delays of every cycle whose edges have left the line before the next change. The
step on the first cycle after a change is the one the bench reads, and the step on the last is the
settled one.

| change at ss | first cycle, 1.5 um (ps) | settled, 1.5 um (ps) | first cycle, 4.5 um (ps) | settled, 4.5 um (ps) |
|---|---|---|---|---|
| 0 to 1 | 7.45 / 4.51 | 7.39 / 4.63 | | |
| 14 to 15 | | | 9.25 / 10.62 | 9.17 / 10.80 |
| 15 to 16 | 19.52 / 18.51 | 19.41 / 18.61 | 14.51 / 13.05 | 14.69 / 12.92 |
| 16 to 17 | | | 9.55 / 8.67 | 9.39 / 8.81 |
| 110 to 111 | 10.69 / 11.52 | 10.86 / 11.38 | 10.25 / 11.32 | 10.41 / 11.18 |
| 111 to 112 | 7.85 / 6.29 | 7.97 / 6.15 | 11.10 / 9.87 | 11.24 / 9.72 |
| 112 to 113 | 10.05 / 9.54 | | 9.88 / 9.50 | |

- Steps are rise / fall. Codes 0, 1, 15 and 16 of the 1.5 um unit were held for eight cycles, 0
  and 15 from the start of their runs. Every other code was held for three or four cycles, after
  four cycles at the first code to warm up. An empty cell was not run, and the last code of a run
  has one readable cycle only.
- The runs used the netlists of 0d60833 (1.5 um, the same cells as e40b4bc) and of the 4.5 um unit,
  with the corner header of the delay bench at ss.

A change and its settled value agree within 0.2 ps, so the delay bench reads settled codes and the
row-end steps come from the decode. The design note on the row-end steps has the cause. At 4.5 um
the step where row 0 fills is still about 4 ps above its neighbours, which 9 um switches did not
remove (13.24 / 11.54 ps), so we kept 4.5 um.

## Unit wiring

Extraction adds each unit's own wiring to the line: the bottom plate's Metal5 and its via stack down
to the plate switch, and the top plate's TopMetal1 strap to the node wire. From the area and fringe
coefficients of the kit's Magic extraction, a 2.4 um MIM with 0.6 um of Metal5 around it has about
0.1 fF of area and 0.4 fF of fringe capacitance to the substrate on its bottom plate, and the via
stack and the Metal1 to the switch add about 0.3 fF. A TopMetal1 strap of the minimum 1.64 um width
from the top plate to the node wire adds about 0.6 fF, mostly fringe. The 2.6 um cap adds under
0.1 fF to the plate's share. We take 1 fF on each bottom
plate and 1 fF from each top plate to ground as the estimate, and 2 fF each as a pessimistic bound.
`benches/delay_settle.py` puts them into a copy of the cells as explicit capacitors in every unit
(--plate-wire, --node-wire). It is run by hand from the folder of a delay bench run, one deck at a
time, for example

    SPICE_USERINIT_DIR=build/signoff/slice.sim.delay/spice PYTHONPATH=. python3 benches/delay_settle.py \
      RUN/header.spice RUN/cells.spice build/settle 14:3,15:3,16:3,17:3 --plate-wire 1e-15 --node-wire 1e-15

where RUN is the bench's folder at the corner (build/signoff/slice.sim.delay/spec/delay/ss) and each
CODE:CYCLES holds a code for that many strobe cycles after four cycles to warm up. Give --vdd at
other corners than ss.

The plate's share costs range, because an off cell loads its node with the MIM in series with all
that sits on its floating plate, so every fF there narrows the difference between an off and an on
cell. The node's share adds a fixed load to every stage and slows the line at every code.

| unit, wiring per unit | range at ff (ps) | step 15 to 16 at ss (ps) | largest step 114 to 117 at ss (ps) | rise - fall at code 17, ss (ps) | code 0 at ff, rise / fall (ps) |
|---|---|---|---|---|---|
| 2.4 um, none | 541.7 | 14.51 / 13.05 | 13.68 (delay bench, 115 to 116) | 13.07 | 603.9 / 609.0 |
| 2.4 um, 1 fF and 1 fF | 479.5 | 12.67 / 11.53 | | 7.67 | 752.0 / 756.4 |
| 2.4 um, 2 fF and 2 fF | 430.0 | 11.18 / 10.26 | 10.18 (124 to 127) | 4.50 | 886.1 / 890.4 |
| 2.6 um, none | 628.5 | 17.37 / 15.25 | 16.36 | 18.69 | 604.0 / 609.1 |
| 2.6 um, 1 fF and 1 fF | 565.7 | 15.44 / 13.71 | 14.05 | 11.84 | 753.6 / 758.2 |
| 2.6 um, 2 fF and 2 fF | 514.7 | | | | 890.8 / 894.6 |

- Every figure comes from `benches/delay_settle.py` on the schematic with the delay bench's
  headers at ss and ff, except the largest step of the 2.4 um unit without wiring, which is run
  D's. Range is the smaller of the rise and fall ranges from code 0 (held three cycles) to code
  127 (held four). Steps are rise / fall on the first cycle after the change, as the bench reads
  them, or the larger of the two where one figure is given.
- All runs have the 4.5 um switches.
- At the next row ends the 2.6 um unit steps 15.74 ps (31 to 32) and 16.07 ps (47 to 48) on the
  schematic at ss, and 14.15 and 14.25 ps with 1 fF and 1 fF of wiring.

With the estimate alone the 2.4 um unit would lose 62 ps of range at ff and fall below the 500 ps
of the specification, and a 2.6 um cap (10.6 fF) was tried for it. On the schematic the 2.6 um unit
steps up to 17.37 ps at ss and its rise-fall difference at code 17 reaches 18.69 ps against the 15 ps
of delay_rise_fall_skew. The drawn line then showed that the estimate was too pessimistic for the
bottom plate: with the Metal4 shield under each plate most of the plate's wiring is coupling to its
own node, which adds to the cap, and the extracted 2.4 um line keeps 551.6 ps of range at ff (see
Delay line layout). We therefore keep the 2.4 um cap.

The wiring also slows the line at every code. With the estimate, code 0 comes about 150 ps later at
ff and code 14 about 300 ps later at ss, and code 117 reaches 2785 ps at ss, so the delay bench's
windows must be checked for the slowest codes' falling edge on the extracted line.

## Divider and demultiplexer clocks

rx_strobe_divider divides each delayed strobe edge by two and by four with pairs of latches, a
master with set (strobe_latch_set) and a slave with reset (strobe_latch_reset), each pair toggling
on its clock. The rise half runs on clk_rise and the fall half on clk_fall. Each output has a
buffer of three inverters (1 um, 3 um and 8 um NMOS), because it drives the clock inputs of eight
demultiplexers and 60 fF of route. By estimate from the gate widths that is about 270 fF on ck2
and 350 fF on ck4.

rx_demux takes one sampler's stream with a ck2 stage of five latches and two ck4 stages of five.
Each device of the fifteen latches is one instance array, and the cell holds no subcircuit,
because ngspice accepts m= on a cell only then and every bench loads the byte with m=8. Its local
inverters make the complements of ck2 (1 um NMOS) and ck4 (1.5 um NMOS), sized so that each
complement follows its clock within about 25 ps at ss.

## Loads on the strobe nets

| net | load | where it sits |
|---|---|---|
| clk_rise, clk_fall | eight rx_sampler clock inputs | the lane's rx_dq instances; m=8 in the delay and psij benches, six more DQ in the demux bench |
| clk_rise, clk_fall | divider input stage | rx_strobe_divider inside rx_dqs |
| clk_rise, clk_fall | 60 fF of route past the eight DQ | rx_dqs.sp |
| ck2_rise, ck4_rise, ck2_fall, ck4_fall | eight rx_demux clock inputs | the lane's rx_dq instances; m=8 in the delay and psij benches, six more DQ in the demux bench |
| ck2_rise, ck4_rise, ck2_fall, ck4_fall | 60 fF of route to the eight DQ | rx_dqs.sp |

The rise demultiplexers run on the fall divider and the fall ones on the rise divider, so every
bench connects them that way.

## Stages

The path is a plain chain of CMOS stages, so the PSRR of each can be taken in each static state.
With coarse low the chain runs through the bypass. The states below hold while the strobe (out of
dqs_flush) is low, and every node inverts with the strobe high. flush_b stays high during a burst,
so the flush output stage acts as an inverter on out_b.

| stage | devices | input | output | output with strobe low |
|---|---|---|---|---|
| receiver input stage | M1 to M10 | dqs_t, dqs_c | out_b | high |
| flush output stage | xflush Mopa, Mona | out_b | strobe (line in) | low |
| bypass NAND | xcoarse MAP1, MAN1 | in | bypass | high |
| output NAND | xcoarse MOP1, MON1 | bypass | line_in | low |
| line stage 1 to 16 | xstage1 to xstage16 | line_in, n1 .. n15 | n1 .. n16 | n1 high, n2 low, alternating, n16 low |
| rise path 1, 2 | xdriver MPR1/MNR1, MPR2/MNR2 | n16, r1 | r1, clk_rise | high, low |
| fall path 1 to 3 | xdriver MPF1/MNF1 to MPF3/MNF3 | n16, f1, f2 | f1, f2, clk_fall | high, low, high |

The psij bench finds this chain itself, expanding the line's sub-symbols as ngspice names their
inner nodes.

## Testbench

The delay bench drives DQS_t and DQS_c at 800 MHz between 0.4 VDDQ and VDDQ with 40 ps edges
through 24 ohm (the DRAM's 40 ohm driver against the 60 ohm ODT) into 200 fF of pad and ESD.
rx_dqs carries the byte's loads: eight rx_sampler instances on each clock (one instance with m=8,
inputs held near vref), the sampler outputs feeding eight rx_demux instances on each divider
output pair (m=8). The code bits and the coarse bit come from PWL sources through 1 kohm.

- Fine sweep. Every one of the 128 codes is simulated at coarse low. Codes 0 to 63 and 64 to 127
  each run as one transient with a fixed 10 ps maximum step (trapezoidal, KLU, reltol 3e-3). Each
  code holds for two strobe cycles, or for as many more as its estimated delay needs to take the
  measured falling edge out of the line before the next change (four for the slowest codes of the
  extracted line at ss). The estimate comes from two runs at codes 0 and 127, four cycles each. A code is set 450 ps before the DQS rising crossing
  that is measured, and the next falling crossing gives the fall delay. Each delay runs from the
  DQS differential crossing to the mid-supply crossing of the clock output. All rise and fall
  delays go to delay_codes.csv in the run folder.
- Decks side by side. The two span runs go first, side by side, because the sweep's windows come
  from them. The two code groups, the two coarse runs and the read-preamble deck need no result of
  one another, so they follow as separate one-thread ngspice runs, two at a time, each in a folder
  of its own under the run folder (`kawddr.spice.run_side_by_side`). The group of codes 64 to 127
  starts first because it is the longest, and the shorter decks fill the other core. The decks are
  the ones the bench ran one after the other before.
- Coarse sweep ends. The coarse group sits ahead of the fine stages and drives them through the
  same output NAND, so its fine sweep has the same steps. The bench measures codes 0 and 127 at
  coarse high in two short runs of five cycles.
- Read eyes. DQ and DQS leave the DRAM edge-aligned over matched channels, so the read eye of
  alignment k at the sampler inputs spans k UI to (k + 1) UI after each DQS crossing at the pad,
  plus the data path's own delay from the pad to the sampler input. The bench measures that delay
  through rx_preamp with both samplers as load (`kawddr.read_timing`) and prints it as
  dq_path_delay_ps. The bench carries no data, so it takes each eye as the whole UI, and a code
  passes at an alignment when both its rise and fall delays lie inside that eye. At coarse high
  only codes 0 and 127 are simulated, and each edge of the coarse-low sweep is shifted by the
  measured shift at those codes, linear in the code between them (`kawddr.strobe_delay.coarse_sweep`).
- Trained centre. For each coarse setting the sweep runs from the later of the rise and fall delays
  at code 0 to the earlier at code 127. At each coarse setting and each alignment from 0 to the
  logic's LARGEST_ALIGNMENT, which the bench reads from phy_ctrl, the bench keeps the widest run of
  passing codes and picks as read_centring does (`kawddr.strobe_delay.trained_pick`). The earliest
  alignment with a run that touches neither code 0 nor code 127 wins, and among closed runs of that
  alignment the one whose centre code lies nearest code 64. Without a closed run the widest clipped
  run wins. Ties go to the first found, coarse low before coarse high. centre_margin_ps is the
  distance of the picked alignment's eye centre from the nearer end of its sweep, and centre_coarse
  and centre_alignment print the pick. The log lists every run, the trained code and whether its
  run is closed.
- The data eye is narrower than the UI, so training sees each run shorter by half the eye's
  closure at each end. Where an eye edge lies within that distance of a sweep end, the bench calls
  a run clipped that training finds closed, and the two picks can differ.
- Read preamble. A separate transient puts rx_dqs behind the DQ channel of the lane on each DQS
  pad, with the DRAM's driver (spice/dram.sp) and the 60 ohm ODT. The bus idles terminated with the
  gate closed. The DRAM then drives the preamble, the divider reset is released, and the gate
  opens in the static part of the preamble. Three bursts follow, at code 0 and coarse low, then at
  code 127 with coarse low and with coarse high. A burst is two UI of static preamble and two strobe
  pulses, and the bus is then held low until the pulses have left the line, while the next code is
  set. The bench judges the first clk_rise pulse of each burst and stops if it is lost or split
  (`kawddr.strobe_delay.first_pulses`). It also takes the height of that pulse at each of the
  sixteen line nodes (`kawddr.strobe_delay.first_excursions`). preamble_pulse_ps is the narrowest
  first pulse at clk_rise, preamble_node_height_mv the lowest first-pulse height at any node, and
  gate_closed_edges counts clk_rise edges while the gate was closed.

### Preamble pulse at every code

The first preamble pulse at code 127 bounds the pulse at every other code, so the bench judges
every code from one burst at each coarse setting. The argument runs along the line.

- At a given coarse setting the pulse reaches line_in the same way at every code, because the code
  only switches cells on the sixteen nodes behind it.
- An on cell loads its node with its whole cap and an off cell with one small junction. Every cell
  that is on at some code is also on at code 127, node by node. `kawddr.delay_code.bounded_codes`
  checks this from the switch network, and preamble_codes counts the codes it covers at the coarse
  settings judged.
- A stage that drives less load, or gets a larger input swing, gives an output swing at least as
  large. So, stage by stage, the first pulse at each node is at least as high at any code as at
  code 127.

If the first pulse reaches full swing at all sixteen nodes at code 127, it therefore reaches full
swing at every node at every code, and no code turns it into a runt. The bound holds for the height
of the pulse, not for its width at clk_rise, because load moves the two edges of a pulse by
different amounts. Code 0 keeps the first burst, since the first pulse after the gate opens came
out narrowest at code 0 in the earlier six-burst case (532.7 ps at ss, against 556.5 to 577.5 ps
at the later bursts, `signoff sim` at 661ab13).

### Flush

The flush bench (benches/flush.py) puts two rx_dqs instances, at coarse low code 0 and at coarse
high code 127, behind the DQS channel and the DRAM driver, each with the byte's samplers and
demultiplexers (m=8) as the lane's strobe sweep loads it. The DRAM sends one UI of idle bus, three
UI of static preamble, two toggles, sixteen bits and a one-UI postamble, and then releases the bus.
It reads FLUSH, DRAIN and LEAD from read_gate and runs twice at each corner.

- Probe run. A burst of four edges gives the flight time and each setting's strobe delay, and a
  third instance with the receiver's former output inverter in place of dqs_flush gives the added
  insertion at coarse low code 0 (added_insertion_rise_ps, added_insertion_fall_ps).
- Flush run. The DRAM is moved so that its pad edges fall midway between ck800 edges. The divider
  reset is released two UI before the gate opens in the static preamble, the gate closes on the
  rising ck800 edge in the postamble, and flush_en follows for FLUSH UI, each 100 ps after its ck800
  edge as a logic flop gives it. A rising edge is the case that would leave a runt without the
  latch. Each sampler sees a PRBS7 phase centred on its own strobe's sampling instants, chosen so
  that the last word differs from the word before in seven bits.

The bench counts the clk_rise and clk_fall pulses after the postamble with their heights
(flush_pulses, flush_pulse_min_v, flush_runt_pulses) against the ck800 pulses that the latched
flush_en allows, and reads the last whole word at clk_rise edge 4j + 8 as the lane does
(last_word_bits, last_word_errors, last_word_unread). It also prints the clk_rise edge from which
the demultiplexer outputs hold that word, and whether the next ck4_rise rise, which writes the read
FIFO, finds it there. A lost pulse, a runt, a wrong bit or a read edge missing before the divider
reset makes the bench exit non-zero.

## Redraw check

The four blocks were redrawn by hand. Before the coarse section, the new load split and any
resizing went in, each redrawn netlist was compared with the flat netlist it replaced using netgen
and the kit's setup.

| block | result |
|---|---|
| dqs_delay_line, eight stages of sixteen cells | 940 devices and 428 nets each. The circuits match uniquely once the flat netlist carries fifteen more NMOS: row 7's next-row switches, which the unit sub-symbol has with their gates tied low |
| rx_dqs_receiver | match uniquely |
| rx_strobe_divider | match uniquely, 121 devices |
| rx_demux | match uniquely, 171 devices, first with a latch sub-symbol and again as drawn now, where the two upsized clock inverters are the only property errors |

## Figures

Delay bench on the schematic, all 128 codes at coarse low and the coarse sweep ends. The ss column
of run A comes from the first row order, in which row 0 filled n1 and n2 and row 1 filled n15 and
n16. Runs B and C have the order drawn now, and run D has it with the 4.5 um switches of the unit.
Codes 0 and 127 switch the same cells in both orders, so range, insertion, the coarse step and the
centre margin of runs A and B do not depend on it.

| figure | ss, run A | ss, run B | ff, run C | ss, run D | specification or target |
|---|---|---|---|---|---|
| delay range, code 127 minus code 0 (ps) | 1339 | 1339 | 529.7 | 1367 | at least 500 at ff (specification), 570 at ff (target) |
| largest step (ps) | 18.5 | 19.7 | 7.4 | 14.67 | at most 20 at ss (specification), 14 at ss (target) |
| smallest step (ps) | 4.2 | 4.5 | 2.0 | 5.245 | above 0, monotonic (specification) |
| largest rise-fall difference (ps) | 16.6 | 15.2 | 4.5 | 12.62 | at most 15 at ss (DR6) |
| insertion delay at code 0 (ps) | 1173 | 1173 | 613 | 1165 | at most 250 at ss (target) |
| rise / fall delay at code 0 (ps) | 1166 / 1173 | 1166 / 1173 | 609 / 613 | 1157 / 1165 | |
| rise / fall delay at code 127 (ps) | 2510 / 2512 | 2511 / 2512 | 1142 / 1143 | 2530 / 2532 | |
| coarse step at code 0 (ps) | 605 | 605 | 308 | 605.2 | 300 to 330 at ff |
| eye-centre margin (ps), coarse setting, alignment | 409, 1, 3 | 409, 1, 3 | 205, 0, 1 | 551.9, 1, 3 | at least 100 at every corner |
| narrowest first preamble pulse at clk_rise (ps), codes judged | 530, 6 | 530, 6 | 581, 6 | 531.8, 256 | no pulse lost or shrunk |
| clk_rise edges while the gate was closed | 0 | 0 | 0 | 0 | 0 |
| code for 312.5 ps above code 0 | 32 | 32 | 77 | 31 | |

- Run A: `signoff sim signoff/slice.toml delay --corner ss` at commit ced11e2, about 34 minutes on
  one core from start to end.
- Run B: the same at commit 5c7f92e, about 30 minutes.
- Run C: the same at ff, commit 5c7f92e, about 28 minutes.
- Run D: `signoff sim signoff/slice.toml delay --corner ss -j 1` at commit 3f6b6f3, 3,079 s of CPU
  (2,559 s of it in the fine sweep) with three other simulations on the machine. Its largest step
  is the rise step from 15 to 16, and the largest away from a row end is 13.68 ps (fall, 115 to 116).
  The clean-clone run of e40b4bc, with the 1.5 um switches, gave 1339 ps of range, 19.74 ps largest
  step, 4.64 ps smallest step, 14.73 ps rise-fall difference and 532.7 ps preamble pulse at ss, and
  the same insertion, coarse step and centre margin as run D. The centre margins of runs A to C
  came before the data path's delay to the samplers (134.6 ps at ss) was added to the eye centres.
- range_ps is the smaller of the rise and fall ranges, max_step_ps and min_step_ps are the worse
  of the two edges, and rise_fall_max_diff_ps is the largest |rise - fall| over all codes.
- In run A the rise-fall difference grew over row 0 to 16.6 ps at code 16, and row 1 took it back.
  With each row on an early and a late node (runs B and C) it grows the other way, to 15.2 ps at
  code 17 at ss, because a cap on n16, which feeds the output drivers, parts the clocks far more
  than one on n1. The design note on the skew over a row has the next step.
- In the read-preamble case at ss the first pulse leaves clk_rise 530 to 574 ps wide at codes 0,
  32, 64, 96 and 127 at coarse low and code 127 at coarse high (run A), against 570 ps at the pad.
- With three bursts (`signoff sim` at 4ece3d0, ss) the first pulse is 532.7 ps wide at code 0 and
  556.5 and 577.5 ps at code 127 with coarse low and high, the same as in the six-burst case. At
  code 127 its height is 1147 to 1165 mV at every node with coarse low and 1148 to 1167 mV with
  coarse high (VDD 1.14 V), and preamble_codes is 256, every code at both settings. The other
  figures of that run are the same to the last digit as in the run at 661ab13 before the change.

## Insertion delay

The receiver and the line at code 0 take 1173 ps at ss against the 250 ps target. The receiver
and the fan-up to the byte's clock loads alone take about 3.6 FO4, 350 ps at ss, so no line can
reach the target. The coarse bypass adds two NAND gates and the sixteen stages with every cell off
add about 710 ps. Eight stages of sixteen cells were 450 ps faster, but lost the first read-preamble
pulse at ss. The design note on the insertion delay has the split. Read centring therefore works
on the third or fourth eye at ss, and the logic's alignment loop covers 0 to 3 UI.

## Not met

- Insertion delay: 1650 ps at ss on the extracted line against the 250 ps target (own row
  strobe_insertion, clean-clone run of 9671df1).
- Range at ff: 551.6 ps on the extracted line, against the 570 ps design target. The
  specification's 500 ps is met.
- The delay bench took 3,018, 3,335 and 2,546 s of CPU at tt, ss and ff on the extracted line in the
  clean-clone run of 9671df1, above the 22 minutes that half its 45 minutes allows. With its decks two
  at a time it took 3,227 s of CPU and 27 minutes of wall time at ss (a1d9f8f) on a loaded machine.
  The design note on its run time has the profile. A sweep of one cycle a code moved the odd codes' rise delays by up to
  6.4 ps at ss on the 1.5 um unit, because a cap switched on while its node is high does not settle
  within the cycle, so the bench keeps two or more cycles a code.
