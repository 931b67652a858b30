# Controller logic

The slice's logic is `phy_ctrl` in rtl/, synthesisable SystemVerilog with one module a file. It
calibrates the driver against the ZQ reference, trains the read gate and centres the read strobe in
Vref and delay, generates and checks PRBS7 on all eight DQ, and moves bytes between the core clocks
and the serialiser and strobe domains. The logic runs on clk_word (100 MHz) and clk_ser (200 MHz, in
phase). The read gate, the termination and preamp enables, the divider reset and the flush are timed
on ck800, both edges, so they move in steps of one UI.

| module | function |
|---|---|
| phy_ctrl | top level, code muxing and the fine delay thermometer |
| regs | register port on clk_word |
| zq_cal | chopped pull-up search on the pad node, then chopped pull-down search on the inner node |
| read_centring | gate training, then the Vref by delay error map per coarse setting and alignment |
| read_gate | odt_en, preamp_en, rcv_en, div_rst and flush_en on ck800, and the preamble samples for gate training |
| burst_seq | read command and fixed-count FIFO read on clk_ser |
| prbs_gen, prbs_check | PRBS7, 16 bits a clk_word per DQ; one PRBS stream per DQ, read at each bit alignment's offset, with an error flag an alignment |
| serdes_16to8 | write 16:8 and read 8:16 between clk_word and clk_ser |
| rd_fifo | four-word FIFO from rd_clk into clk_ser with a Gray write count |

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk_word, clk_ser | in | 1 | 100 and 200 MHz, rising edges coincide |
| ck800 | in | 1 | 800 MHz DQ clock from the serialiser tree, a rising edge on every clk_ser edge |
| rd_clk | in | 1 | ck4 of the rise strobe divider, writes the read FIFO on its falling edge |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 4, 16, 1, 16 | register port on clk_word, read data combinational |
| wr_byte | out | 64 | write bytes on clk_ser, DQ d in bits 8d+7 to 8d, bit 0 first on the wire |
| rd_byte | in | 64 | read bytes from the demultiplexers, same order, taken on rd_clk |
| rd_cmd | out | 1 | read command, one clk_ser cycle |
| drive_en | out | 1 | driver on for the write burst and one clk_ser cycle after it, so the last bit leaves the pad first |
| odt_en, preamp_en | out | 1 | termination and preamplifiers on from three UI before the gate training window to the divider reset after the drain |
| rcv_en | out | 1 | read gate, the DQS receiver enable |
| div_rst | out | 1 | strobe divider reset, high when idle; it also arms the FIFO's skip of the first rd_clk fall |
| flush_en | out | 1 | six ck800 cycles (12 UI) of flush edges into the strobe path after the gate closes |
| dqs_rcv | in | 1 | DQS receiver output ahead of the delay line, sampled for gate training |
| pu_code, pd_code | out | 7 | calibrated driver codes |
| vref_code | out | 6 | rx_vref_dac code |
| delay_row, delay_col | out | 8, 16 | fine delay 0 to 127 as the dqs_delay_line thermometer |
| coarse | out | 2 | coarse delay setting |
| zq_cmp | in | 1 | ZQ comparator, asynchronous |
| zq_en, zq_sel, zq_chop | out | 1 | replica on, node select (0 pad, 1 inner), comparator inputs swapped |
| zq_pu_code, zq_pd_code | out | 7 | replica codes during the search |

The fine code c switches row r on when c is at least 16r, and column k on when k is below c mod 16,
so c unit caps are on in the order of the delay line's switch network. The bench checks this for
all 128 codes against a decoder written from the cell.

## Registers

| address | name | access | fields | reset |
|---|---|---|---|---|
| 0 | CONTROL | write pulses | 0 ZQ, 1 full read training, 2 gate training, 3 write burst, 4 read burst | 0 |
| 1 | STATUS | read | 0 ZQ busy, 1 ZQ time-out, 2 ZQ done, 3 read busy, 4 training busy, 5 gate failed, 6 centre from a closed run, 7 no centre, 8 trained | 0 |
| 2 | ZQ_CODES | read, write | 6:0 pull-up, 14:8 pull-down | 64, 64 |
| 3 | VREF | read, write | 5:0 Vref code | 28 |
| 4 | DELAY | read, write | 6:0 fine, 9:8 coarse, 13:12 bit alignment (0 to 3) | 0 |
| 5 | GATE | read, write | 5:0 gate position in UI | 4 |
| 6 | LATENCY | read, write | 3:0 DRAM read latency, 7:4 first FIFO read, both in clk_ser cycles | 6, 9 |
| 7 | ERRORS | read | 9:0 errors of the last read burst at the DELAY alignment, eight DQ | 0 |
| 8 | WORDS | read | 4:0 FIFO words written by the last read burst, 11 for a data burst | 0 |
| 9 | SCRATCH | read, write | 15:0 | 0 |
| 10 | ID | read | 0x0100 | |

A calibration or training that finishes loads its codes into the same registers, so a later host
write overrides them. A ZQ time-out loads nothing.

## ZQ calibration

zq_cal runs four searches, each from code 0 upwards. The first two step the pull-up on the pad node
against the 240 ohm reference, the second with zq_chop set, and the pull-up code is their rounded mean.
The last two step the pull-down on the inner node against a pull-up copy at that code, again plain and
chopped. zq_comparator swaps its inputs with zq_chop and swaps its output back itself, so zq_cmp is high
while the selected node lies above VDDQ/2 in either chop state. zq_cal takes it as it comes, and the
comparator's offset, which changes sign with the swap, cancels in the mean.

After every code step zq_cal waits SETTLE = 150 clk_word cycles (an 8-bit counter) before it compares.
zq_cmp passes two synchroniser flip-flops, so the sample that decides a code is taken 149 cycles
(1,490 ns) after the step. The comparator's gain stage integrates, and it settles more slowly the closer
the node lies to its trip point, so the wait is set for a stated overdrive: 0.7 mV past the trip point
(a quarter of an LSB at ss), which the zq bench measures at each corner as cmp_settle_ns. A code that
leaves less overdrive than that may be read one code later, in the circuit and in the loop model alike.

A change counts only after a step. If the comparator already reads the end state at code 0, or has not
changed by code 127, zq_timeout is set and the codes in force stay as they were. A code outside 3 to 72
raises zq_timeout too, because a wrong reference can still fall inside the seven-bit trim (with the ff
legs the search for 100 ohm ends at 81 and 91). So an open or shorted reference, or one that leaves a code
outside 3 to 72, times out. A wrong reference that the trim can still reach at the corner, high or low,
ends at codes inside the window and calibrates the driver to that wrong value without a time-out: no
code window tells it from a process corner. Good references calibrate to 7 (ff) to 64 (ss with mismatch),
with the crossed corners between them.

The codes meet the impedance rows at the temperature and VDDQ at which zq_cal ran, and nothing tracks
them afterwards, so ZQ calibration must be run again (CONTROL bit 0) after either has moved.

## Read training

A full training writes one PRBS burst, trains the gate, then sweeps.

- **Gate.** Eight training reads open rcv_en from two UI before the sample window to its end, with
  div_rst held, and sample the receiver output at each of 32 UI. A UI reads low or high only if all
  eight reads agree, which the noise of the undriven strobe does by chance once in 128 UI, and the edge
  needs a high UI right after a low one. The first UI that reads high after one that reads low follows
  the first strobe edge. The gate opens three UI before that sample (GATE_AHEAD), so two to three UI
  before the edge wherever it falls in its UI, inside the four UI of static preamble. Data reads release
  div_rst two UI before the gate opens and close the gate 89 UI after it opens, in the postamble. Six
  ck800 cycles of flush edges follow (FLUSH, 12 UI), and div_rst is reasserted 24 UI after the gate
  closes, when the flush edges have left the longest delay. odt_en and preamp_en rise three UI (AHEAD)
  before the training window, on every read, training reads included, and fall with div_rst, or one UI
  later so that they fall on the edge of their rise's parity.
- **Map.** For each of the two coarse settings of rx_dqs (COARSE_SETTINGS of phy_ctrl, although the
  coarse output has two bits), 32 Vref rows (even codes) are swept over fine codes 0 to 127, one
  read burst a point. Each burst is compared at bit alignments 0 to 3 UI at once, 64 bits on each
  DQ. For each alignment the logic keeps the widest passing run of each row and the first and last
  rows that pass. The first read of a row waits for the Vref DAC to settle (below).
- **Centre.** The row midway between the first and last passing rows is swept again. If its widest run
  fails at both ends it is a closed candidate, centred at its midpoint; otherwise it is a clipped
  candidate. The earliest alignment with a closed candidate wins, and among coarse settings the one
  whose centre lies nearest fine code 64. With no closed candidate anywhere, the widest clipped run is
  centred with the end code as its missing edge.

We judge closure on the centre row rather than on every row, because a clipped eye narrows towards its
top and bottom into runs that fail at both ends, and those rows would otherwise pull the Vref centre
to the eye's tip. This showed in the both-clipped case during bring-up.

### Read preamble and bit alignment

The DRAM's read preamble is a static low of four UI, where the gate opens, followed by READ_TOGGLES
strobe edges (a localparam of phy_ctrl, 6), one a UI, and then bit 0 with its own edge. Read centring
trains alignments 0 to LARGEST_ALIGNMENT (3), because at ss the extracted line's code 0 lies past the
centre of alignment 2 and only alignment 3 gives a closed run there. The read latency runs to bit 0,
so the gate training window starts READ_TOGGLES UI ahead of it. The window must be a whole number of
ck800 cycles, because the preamble samples start on a rising edge and gate training adds the gate
position to the window, so the toggle count is even. At alignment a, delayed strobe edge j samples
bit j + a - 6, so every bit of the burst has exactly one edge.

The first strobe pulse after the static preamble leaves the channel and the strobe path narrow. At ss
clk_fall 0 comes about 100 ps ahead of the steady grid. With four toggles, alignment 3 sampled bit 0 on
that edge and the lane read 0.1003 UI from the eye centre at ss (design note on the first falling edge
at alignment 3). Six toggles put bit 0 on edge 6 - a, the fourth edge or later, at every alignment.

| item | value |
|---|---|
| static preamble | 4 UI |
| toggles ahead of bit 0 | READ_TOGGLES, 6, the first a rising edge |
| alignments | 0 to LARGEST_ALIGNMENT, 3 |
| received bit k | sent bit k + a - 6 |
| bits compared on each DQ | received bits 6 to 69, sent bits a to a + 63 |
| strobe edges the gate passes | 86 |
| postamble | 3 UI (1.5 tCK), then the DRAM's strobe driver is off |

FIFO reads start at a fixed count after the read command (LATENCY bits 7:4, by default three clk_ser
cycles after the DRAM latency) and never wait on the pointers, so no delay code or flight time moves
the data by a word. The checkers read the first ten words, received bits 0 to 79, and need bits up to
69, so the eleventh word of a burst is written but not read.

### Gate timing and round trip

The receiver sees rcv_en late by a round trip through the routed logic, made of the dqs_rcv port to
its sampling flop, which makes training find the edge late, and the gate flop to rcv_en. We hold the
sum to a bound of 1,000 ps (`ROUND_TRIP` in kawddr/training.py). The routed figure is about
1.2 ns at slow today, so the flow must bring it under. The loop model delays rcv_en by round_trip_ps
from the case file, and the lane adds the bound to the enable's rise and fall.

The table gives the gate in UI from the first strobe edge at the pad (E). The first preamble sample
that reads high lies 0 to 1 UI after the edge, so the logic opens the gate 2 to 3 UI ahead of it.

| event | at the logic | at the receiver, 1,000 ps late | must lie |
|---|---|---|---|
| static preamble | E - 4 to E | | |
| divider release | E - 5 to E - 4 | | before the opening, with the gate closed |
| gate opens | E - 3 to E - 2 | E - 1.4 to E - 0.4 | inside the static preamble |
| last strobe edge | E + 85 | | |
| gate closes | E + 86 to E + 87 | E + 87.6 to E + 88.6 | inside the postamble, E + 86 to E + 89 |
| flush edges | from E + 87 to E + 89, six pulses | | after the last edge |

At both ends of the round trip the enable keeps 250 ps from the first edge and from the end of the
postamble, and 1,250 ps would use up both. A close at zero round trip falls 1 to 2 UI after the last
edge. The old postamble of one UI would let a late close pass undriven strobe, which the loop model
reads as noise, so the bench DRAM's postamble is three UI.

The gate's span of 89 UI is odd, so it cannot be one copy of the rising-edge flop. read_gate builds
each output from its rising and falling copies by the parity of both ends, the union when the opening
is even and the overlap when it is odd. The divider reset, whose span is odd too, is built the same
way.

### Read FIFO

rd_clk is ck4 of the rise divider. Counting the first gated clk_rise edge as 1, it rises on clk_rise
edges 2, 6, 10 and so on, the edges at which the fall demultiplexer's outputs change, and falls two
UI later on edges 4, 8, 12. rd_fifo therefore writes on the falling edge. The first fall of a burst
comes before any word is complete, so a flag that div_rst sets and that fall clears skips its write.
Word n, received bits 8n to 8n + 7 counted from the first gated edge, is then written on clk_rise edge
4n + 8.

With six toggles the burst's 80 data bits are received bits 6 - a to 85 - a and need eleven words
(bits 0 to 87) at every alignment. The DRAM's 86 edges give 43 clk_rise edges, and word 10 is written
on clk_rise edge 48, so the flush gives six pulses (49 clk_rise edges, the last of which writes
nothing). Every data burst then writes exactly eleven words after the skipped fall.

With latency 6 and the first FIFO read at 9, word j is read on the clk_ser edge 72 + 8j UI after the
read command and written 48 + 8j UI plus the flight f and the strobe delay D after it (six toggles
start the strobe two UI earlier than four did), the flush words up to 3 UI later. The read follows its
write by 24 - (f + D) UI and comes 8 + f + D UI before word j + 4 overwrites it. f + D lies between 0
and about 14 UI (flight up to 4.9 ns, strobe delay up to 3.6 ns at ss with coarse high and code 127),
which leaves at least 10 UI after the latest write and 8 UI before the earliest overwrite. burst_seq
takes the word count latency + 20 clk_ser cycles after it raises rd_cmd, after the last write has
crossed the Gray synchroniser for any f + D below 53 UI.

### Vref settling

rx_vref_dac with the byte's vref decoupling settles in tens of microseconds (the design note on the
DAC's settling). read_centring therefore waits after every Vref change before its next read, and
stays busy after a training until Vref has settled at the loaded code.

| Vref change | wait (clk_word cycles) | settling at ss within a quarter LSB |
|---|---|---|
| first row of a coarse setting, each centre row, end of training | 7500 (75 us) | 49.3 us (code 62 to 0) |
| row step of two codes | 3000 (30 us) | 19.0 us (code 0 to 2) |

Training measures both settling times at its corner and stops when a wait does not cover 1.25 times
the settling there. The settling figures are those of thirteen decoupling units a DQ (training at ss
with `signoff sim` on the merge of the read-timing and Vref-decoupling work); the table further down
keeps the runs made with ten units.

## Logic bench

The `logic` bench (benches/logic.py, `make logic`) builds benches/logic/tb_logic.sv with Verilator,
runs every case file in tests/cases/logic/ and the loader cases in tests/cases/logic/reject/, and runs
the reset test in Icarus. It prints `failures`, `cases`, `zq_timeouts` and `unknown_outputs`, and
lists every failed check by case.

The loop models in model/loop/ close the bench's loops. The ZQ replica takes the pull-up and pull-down
leg tables of tx_slice per code (codes past a 64-code table hold its last entry), the reference
(resistor, open or short), the comparator's trip point in each chop state and its settling table. Its
zq_cmp is high while the node lies above the trip point of the chop state in force, and it changes after
a step only when the settling time for the overdrive that the step leaves has passed, and a later step
restarts it. The cell's two integrating stages settle about as 1/sqrt(overdrive) (0.2 to 8 mV at ss), so
the table is interpolated in that variable, extrapolated along it below its smallest overdrive, and held
at its largest.
A case may set inner_pu_code, which puts the inner node's pull-up copy at that code whatever zq_cal
drives, so that the model's pull-down search can follow a pull-up code found on transistors. The read path model is the DRAM, which keeps the
last write burst, the strobe at the pad (preamble, 80 edges, postamble, then undriven), the receiver
gated by rcv_en delayed by round_trip_ps, flush edges joined after it, the delay line (insertion,
coarse step and fine step times the unit caps that row and column switch on), the dividers and the
samplers. The strobe's preamble is preamble_ui of static low and then preamble_toggle_ui toggles
ahead of bit 0, and the bench stops if the toggles differ from the logic's READ_TOGGLES. After
postamble_ui of low the strobe is undriven and reads as noise through an open gate, so a late close
adds edges. The dividers count every delayed edge from the release, and rd_clk and rd_byte take the
divider's phase: rd_clk rises on edges 2, 10, 18 and so on with the word completed before on rd_byte,
and falls four edges later, the first rise carrying random bits. A sample is right inside a
diamond eye given by its time edges at the sampler inputs and its height about a Vref centre, and
wrong outside. Vref follows each code change as a first-order step whose time constant brings a
62-code step within a quarter LSB in vref_settle_ns. The model flags a gate that opens outside the
static preamble or before the turnaround, that closes outside the postamble, a divider released with
the gate open, and a data burst whose dividers saw other edges than the DRAM's and the flush pulses' or
whose rd_clk fell other than eleven times after its first fall. It flags odt_en or preamp_en falling while a gate is
open and drive_en rising over a data gate, and counts the data gates after which each enable fell;
every read, gate, PRBS and training case checks that each data gate had both. It counts the decisions taken with Vref more than a
quarter LSB from its code, and the strobe edges that sampled each bit of the last burst. Every read
and training case checks that no decision was unsettled and that all 80 bits of its last burst were
each sampled exactly once, and the host waits 1.5 times vref_settle_ns after its own Vref writes.
Every read, gate, PRBS and training case reads WORDS after each data burst through the bench's probe
and checks that it is 11, and 0 after each training read.

Each case file is read by one loader, which stops the bench on a missing file, a missing, repeated,
unknown or garbled value, or a value outside its plausible range. Leg tables must be complete and
strictly stronger with each code.

The leg tables in tests/cases/logic/legs/ hold all 128 codes of the seven-bit tx_slice, written from
the slice sweep of the zq bench, `signoff sim signoff/slice.toml zq --corner ss` and `--corner ff` at
commit e109433, on the schematic.
The strobe figures in the read cases follow the schematic so far: code 0 at 386, 520 and 725 ps at
ff, tt and ss, a fine span of 529 ps at ff from the lane bench, and spans of 837 and 1277 ps at tt and
ss as the review of the first lane gives them. The coarse step is about 315 ps at ff, scaled by the
coarse stage's spread over corners to 420 ps at tt and 592 ps at ss. The eyes are set per case.

| case | what it checks | result |
|---|---|---|
| zq_ss, zq_ff | ss and ff legs and settling, trip points of +0.43 and -0.43 mV: codes equal to the model's decided 1,490 ns after each step, and within one of the settled crossing | pull-up 61, pull-down 62 at ss; 7 and 11 at ff |
| zq_offset_chopped | +10 and -10 mV trip points, ff legs; the two chop states' crossings lie 2 or more codes apart | 7 and 12 |
| zq_slow_comparator | ss legs, settling 2.2 times slower than the ss table (1,036 ns rising at 0.7 mV, chop low) | 61 and 62, as the model and the settled crossing |
| zq_reference_high, _open, _short | 1 kohm reference with the ss legs, open and shorted reference | time-out raised, reset codes kept |
| zq_reference_low | 100 ohm reference, ff legs | time-out raised by the code range (codes 81 and 91), reset codes kept |
| read_code0_inside_tt | code 0 inside the first eye, closed run one UI later | alignment 1, fine 64 |
| read_code0_before_ff | code 0 before the first eye | alignment 0, fine 64 |
| read_code0_past_eye_ss | code 0 past the whole first eye | alignment 1, fine 24 |
| read_alignment_2_ss | ss insertion of 1207 ps, the first two eyes before code 0 or clipped by it | alignment 2, fine 52, bits 0 to 79 each sampled once |
| read_alignment_3_ss | the extracted line's code 0 behind the channel at ss (1,719 ps, past the centre of alignment 2's eye at 1,513 to 1,881 ps), 10.54 ps steps, flight 717 ps, round trip 1,000 ps | alignment 3, closed run 40 to 74, fine 57 |
| read_late_eye_coarse1 | the only closed run lies at coarse setting 1 | coarse 1, alignment 0, fine 62 |
| read_both_clipped | every run clipped, coarse stage adding nothing | widest clipped run, fine 32 |
| read_flight_0 to _4900 | flight 0, 1250, 2500, 3750 and 4900 ps, round trip 0, 1,000, 0, 1,000 and 1,000 ps | same centre, 0 errors, 11 words |
| read_vref_slow_settling | Vref settling of 48 us for the largest step, against the 75 us wait | no decision before Vref settled, alignment 1, fine 38 |
| gate_flight_300_long_preamble, _2200, _4400 | gate at three flight times with no round trip (a six-UI static preamble at 300 ps), then reads at coarse 0 to 3 and fine 0, 64, 127 | gate at 6, 9 and 13 UI as the model says; 11 words at all 12 codes |
| gate_flight_300_round_trip, _2200_round_trip, _4400_round_trip | the same with a round trip of 1,000 ps | the same |
| prbs_loop | write, read back at the model's centre, one and two flipped bits, wrong alignment | 0, 1 and 2 errors; 266 at the wrong alignment |
| registers | reset values, write and read back, read-only fields, codes out, all 128 thermometer codes | as written |
| reject_* (9) | garbled, missing, implausible and unit-suffixed values, missing, garbled and zeroed leg tables, a garbled and a missing settling table | the loader stops the bench |
| reset | every phy_ctrl output in reset and 100 ns after it, in Icarus | 0 unknown |

The read eyes are centred at 0.60 VDDQ (code 14.3) or 0.82 VDDQ (code 45.8), away from the Vref
register's reset code 28, and the trained Vref code must lie within two codes of the centre. Every
read case trains Vref 14 or 46. The run `signoff sim signoff/slice.toml logic --corner tt` at commit bae01c5 printed
failures = 0, cases = 30, zq_timeouts = 4 and unknown_outputs = 0 in 107 s of CPU, with the
Verilator objects of an earlier build kept. A clean Verilator build takes 31 s of CPU, and each full
training about 9 s. The ss case trains twice and checks that the second training gives the same codes. After the leg tables
took the seven-bit slice, `make logic` at commit 90b5705 printed failures = 3, cases = 30,
zq_timeouts = 3 and unknown_outputs = 0 in 152 s of CPU with a clean build. The three failed checks
were the zq_reference_low case. Its 100 ohm reference was out of reach of the six-bit ff table, whose
strongest pull-up was 116 ohm, but the seventh finger takes the ff pull-up to 73 ohm at code 127,
so the search ended at pull-up 81 and pull-down 91 (see the design note on a low ZQ reference in
range). With the code range in zq_cal, `make logic` printed failures = 0, cases = 30, zq_timeouts = 4
and unknown_outputs = 0 in 141 s of CPU. These figures come from the RTL around the loop models, not from transistors.

With the read preamble's toggles, the Vref waits and these cases, `signoff sim signoff/slice.toml
logic --corner tt` at commit 3121e5a printed failures = 0, cases = 32, zq_timeouts = 4 and
unknown_outputs = 0. A full training now takes about 15 s of CPU in Verilator, of which the Vref
waits take about two thirds, and a training about 3 ms of simulated time.

The planted fault tests/faults/vref_load_dropped.patch deletes the VREF register's load from read
centring, so Vref keeps its reset code 28. A patched copy of the same commit printed failures = 24
(the Vref check and 512 errors at the trained codes in each of the twelve read cases), cases = 32 and
zq_timeouts = 4.

The planted fault tests/faults/zq_change_at_first_compare.patch lets the first compare count as a
change. Before the code range, a patched copy printed failures = 6 and zq_timeouts = 2, because the open
and high references ended at a code instead of timing out. With the code range they still time out on a
patched copy, at the end of the calibration, and the clean-clone `.ci/run` of bdf9bd0 found the fault
no longer caught. The zq cases now also check that a reference which starts the comparator in its end
state times out at the first compare, before the chopped pass. A patched copy then printed failures = 2
(zq_reference_high and zq_reference_open) and zq_timeouts = 4, and the clean bench failures = 0.
After zq_cal gave up its XOR and took the 150-cycle wait, the patch was made again against the new file,
and a patched copy printed failures = 2 (the same two cases).

With the cell's convention, the 150-cycle wait and the settling tables, `make logic` at commit a1ec702
printed failures = 0, cases = 33, zq_timeouts = 4 and unknown_outputs = 0 in 298 s of CPU with a clean
build on a loaded machine. Each zq case runs in under a second of CPU; the read cases take most of it.

The planted fault tests/faults/zq_chop_inverted_twice.patch puts the XOR of zq_cmp with zq_chop back into
zq_cal, which inverts the already unswapped comparator once more. A patched copy printed failures = 22:
every calibrating case times out at the first compare of the chopped pull-up pass and keeps the reset
codes. With SETTLE set back to 8 cycles in a copy, zq_ff and zq_offset_chopped landed two and three codes
late (9 and 16 against settled crossings of 7 and 13 or 14), and zq_ss and zq_slow_comparator timed out,
because the model holds the settling at 8 mV (122 ns at ss) for every larger overdrive; failures = 14.
These are `python3 benches/logic.py` runs of copies of the worktree; the fault runs that CI makes are signoff's.

With four toggles, the third alignment, the gate three UI ahead, the round trip in the loop model and
the FIFO on rd_clk's falling edge, `PYTHONPATH=. python3 benches/logic.py` at commit 3a127d6 printed
failures = 0, cases = 39, zq_timeouts = 4 and unknown_outputs = 0 in 353 s of CPU with a clean
Verilator build. The four new cases are read_alignment_3_ss and the three gate cases with a round trip
of 1,000 ps. Patched copies of the same commit printed failures = 2 with zq_change_at_first_compare
(zq_reference_high and zq_reference_open), 22 with zq_chop_inverted_twice and 26 with
vref_load_dropped (the Vref check and 512 errors at the trained codes in each of the thirteen read
cases), each with cases = 39 and zq_timeouts = 4.

With six toggles the same bench at commit f7d3715 printed failures = 0, cases = 39, zq_timeouts = 4
and unknown_outputs = 0. The case files' preamble_toggle_ui follows READ_TOGGLES, and no expected code
or gate position changed, because the window and the first toggle move together.

| event | at the logic | at the receiver, 1,000 ps late |
|---|---|---|
| rcv_en rise, after the first strobe edge at the pad | -2.15 UI | -0.55 UI |
| rcv_en fall, after the last strobe edge | 1.85 UI | 3.45 UI |

These come from a train case with the tt strobe and eye figures of the second table below and a flight
of 717 ps, run through tb_logic at the same commit on the loop model, which gave rcv_en from 21,875 to 76,250 ps, div_rst low from 20,625 to 91,250 ps,
flush_en from 76,250 to 83,750 ps, odt_en and preamp_en from 15,625 to 91,875 ps and the first strobe
edge at 23,217 ps, all after the read command.

## Training at the corner

The transistor benches take their codes from the logic, run on the loop models with figures that
transistor runs of the blocks give at the bench's own corner (kawddr/training.py). The loop models
and the logic are built with Verilator once into the bench's run folder, and each training is a case
file written into that folder and run through tb_logic. Nothing is written into tests/.

| step | transistor run | case items |
|---|---|---|
| ZQ | the zq bench's slice sweep, one tx_slice with its pre-driver at half VDDQ, all 128 codes, both sides; zq_comparator's trip point in each chop state (`.dc`) and its step responses (benches/zq.py) | leg table, settling table, VDDQ, 240 ohm reference, both trip points |
| read levels | four ODT slices at the logic's pull-up code against the DRAM's 40 ohm, and the 64 rx_vref_dac taps, from the lane's Vref deck | eye centre |
| strobe | the lane's strobe deck at codes 0 and 127 behind the channel with the byte's loads, and the delay bench's deck at code 0 with coarse low and high | insertion, fine step, coarse step, flight time |
| Vref settling | rx_vref_dac loaded with eight preamps and their vref decoupling, codes 62 to 0, 0 to 2 and 2 to 62 | vref_settle_ns (the largest step); the logic's waits must cover both steps 1.25 times |
| DQ path | the DRAM through the DQ channel onto one rx_dq (preamp, both samplers, demultiplexers) with vref at the read levels' centre | added to both eye edges |
| read eye | the model bench's channel pulse from the DRAM's 40 ohm into 60 ohm, with the DRAM edge | eye edges and height |

The eye edges come from the read budget of the model bench without its strobe PSIJ, strobe
duty-cycle distortion and VDDQ-noise terms, which need the model's supply and PSIJ runs. Those
terms close the eye about its centre, so the trained centre does not move with them, but the run
widths the logic sees are wider than the model bench's read_eye_ui gives. The loop model's DAC is
linear over 0.44 VDDQ, so the read levels' centre is placed at the fractional transistor tap that
holds it, and the eye height is scaled by the ratio of the two DAC steps. The logic's Vref code
then applies to rx_vref_dac directly.

The case kind `train` runs one full read training and one read at the trained codes, with no
expected outcome. It prints the codes and the gate of that read: the receiver enable's rise, the
divider reset's release and the first strobe edge at the pad (the first of the preamble's toggles),
each measured from the clk_ser edge that takes the read command. A second line, `read sequence:`, gives
the rise and fall of odt_en, preamp_en, rcv_en and flush_en and the fall and rise of div_rst of the same
read from the same edge, and the fall of drive_en after the clk_ser edge that presents the last byte
of the training's write. Every time of that line is a whole number of UI, and the parser refuses it
otherwise. The lane places each enable that far after its own read command. The ZQ step runs the `zq` kind, whose
checks hold the codes to the model's crossing. A failed check, a ZQ time-out, a missing or unreadable
output line, a coarse setting past the single coarse bit of rx_dqs, or a lost strobe pulse stops the
bench.

`make training` runs `training.lane_codes()` at tt, ss and ff through corners/training.toml, outside
CI. The table gives its codes beside those of the lane bench's own transistor sweeps (the lane
datasheet, clean-clone run of 73abf8e), which keep the coarse setting low.

| figure | tt | ss | ff |
|---|---|---|---|
| ZQ pull-up, pull-down | 31, 31 | 61, 62 | 7, 11 |
| Vref code | 28 | 28 | 28 |
| coarse, fine, alignment | 1, 41, 2 | 0, 34, 2 | 0, 72, 1 |
| lane sweep: ZQ, Vref, fine at coarse low | 30, 30, 28, 11 | 61, 61, 28, 36 | 6, 10, 28, 75 |
| case: insertion, fine step, coarse step (ps) | 865, 6.72, 422 | 1207, 10.54, 596 | 635, 4.18, 306 |
| case: flight time, eye edges (ps) | 716, 126 to 499 | 715, 128 to 497 | 717, 124 to 501 |
| receiver enable, divider release, first strobe edge (ps) | 25000, 23750, 25716 | 25000, 23750, 25715 | 25000, 23750, 25717 |
| CPU (s) | 273 | 206 | 311 |

These come from `signoff sim corners/training.toml training --corner X` at commit 5c6b80e, on the
schematic, with the machine shared by other runs. The logic trains coarse high at tt, because the code-0
delay of 865 ps lies inside the eye one UI after the crossing, so that run is clipped at code 0, and
coarse high puts a closed run near mid-sweep. The model bench at tt (commit 178e81e) put its read eye
from 134 to 491 ps after the crossing with its whole budget, against 126 to 499 ps here. Training takes
more than the three CPU minutes it is meant to at every corner on this loaded machine. The strobe deck
and the two coarse runs take most of it, the Verilator build about 38 s.

With the DQ path's delay in the eye, the Vref settling runs and the preamble's toggles, training
gave the codes below (`signoff sim corners/training.toml training --corner X`, ss at commit 891420f,
ff at 3121e5a and tt at 7813cbf, schematic, on a machine shared by other runs). 891420f still swept
all four coarse settings, which changes nothing where the centre lies at coarse 0 or 1.

| figure | tt | ss | ff |
|---|---|---|---|
| ZQ pull-up, pull-down | 31, 31 | 61, 62 | 7, 11 |
| Vref code | 28 | 28 | 28 |
| coarse, fine, alignment | 1, 57, 2 (closed run) | 0, 47, 2 (closed run) | 0, 88, 1 (clipped run) |
| DQ path, pad to samplers (ps) | 112.5 | 134.6 | 92.0 |
| Vref settling, largest step and row step (us) | 23.6, 9.8 | 40.7, 16.5 | 13.9, 5.6 |
| case: eye edges at the samplers (ps) | 238 to 612 | 263 to 631 | 216 to 593 |
| receiver enable, divider release, first strobe edge (ps) | 23750, 22500, 24466 | 23750, 22500, 24465 | 23750, 22500, 24467 |
| CPU (s) | 304 | 443 | 579 |

The fine code moved from 41 to 57 at tt and from 34 to 47 at ss, which is the DQ path's delay over
the fine step (6.72 and 10.54 ps).
At ff no run is closed any more (the design note on the clipped run at ff). The first strobe edge is
now the first of the two toggles ahead of bit 0, 1250 ps before bit 0's edge.

The zq and pdn benches and the model bench's driver block take their ZQ codes this way.
`training.lane_codes()` gives the lane all of its codes and its read sequence, and with them
read_toggles, largest_alignment and round_trip_s. The tables above come from runs before the fourth
toggle, the third alignment and the round trip, and `make training` has not been run since. The psij bench still
searches its own code at coarse low. The logic trains coarse high at tt, and the psij bench's stage
chain follows the coarse bypass. Through the coarse group it would have to read the nodes c[0] to
c[12] of dqs_delay_coarse, and ngspice takes `v(x.c[0])` as an index into a vector.

## Synthesis

`yosys -p "read_slang rtl/*.sv --top phy_ctrl; synth -top phy_ctrl"` synthesises phy_ctrl with no
problems reported and no latches. With one PRBS stream a DQ serving all three alignments and an error
flag an alignment, mapped with the kit's typical Liberty it came from 10,258 to 7,435 cells and from 1,676
to 1,381 flip-flops, against the plan's 4,000 cells, and the flow maps it to 11,850 cells (doc/flow.md).
With the fourth alignment, the same command at commit 3a127d6 reported no problems and no latches,
with 7,605 of yosys's generic cells and 1,481 flip-flops before any Liberty mapping.
