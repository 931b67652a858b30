# DQ0 lane

The lane is DQ0 of the byte slice with both DQS directions, every block as transistors. `slice_lane`
(hand-written SPICE) holds `tx_dq`, `tx_dqs`, `rx_dq`, `rx_dqs` and `rx_vref_dac`, and takes its core
supply from the board through `pdn_vdd` and its VDDQ and VSSQ through `pdn_vddq`, whose on-die
decoupling is made of `decap_unit`. The DQ pad and both DQS pads reach the DRAM end through one
`dq_channel` each. The testbench `lane` writes 64 bits of PRBS7 through the pads and the channel, turns
the bus around and reads back the logic's whole burst of 80 bits, which continues the same sequence,
taking each word at the read FIFO's write edge.

The shared nets carry the whole byte. `clk_rise` and `clk_fall` drive the samplers of all eight DQ,
the divider outputs drive all eight pairs of demultiplexers, and Vref feeds all sixteen samplers. The
seven other read paths are leaf cell instances with m=7 inside `slice_lane` (rx_dq itself cannot take
a multiplier, see the design note on the byte's read loads). Their common pad is held at VDDQ by the
testbench through their DRAM terminations, because only their loads on the shared nets matter here,
and their data would need seven more channels and DRAM drivers.

## Ports of slice_lane

| group | ports |
|---|---|
| pads | `dq_pad`, `dqs_pad_t`, `dqs_pad_c`, `others_pad` (the common pad of the seven other read paths) |
| write words | `d0`..`d7` (DQ0), `dt0`..`dt7`, `dc0`..`dc7` (DQS true and complement), `d0` leaves first |
| bench clocks | `ck200`, `ck400`, `ck800` and complements for DQ, `dqs_ck200` .. `dqs_ck800b` for DQS at +UI/2 |
| enables | `odt_quad`, `pu_on_quad`, `pd_on_quad` (the four slices that terminate on read), `odt_pair`, `pu_on_pair`, `pd_on_pair` (the other two) for DQ, the same with `dqs_` for DQS, `rcv_en`, `div_rst` |
| codes | `pu_code6`..`pu_code0`, `pd_code6`..`pd_code0`, `vref_code5`..`vref_code0`, `row7`..`row0`, `col15`..`col0` |
| read outputs | `qr3`..`qr0`, `qf3`..`qf0`, `ck4_rise`, `ck4_fall` |
| supplies | `vddq_die`, `vssq_die` (on-die VDDQ and VSSQ, for the neighbour loads), `vdd`, `vss`, `vddq`, `vssq` (board side) |

Each launch path (`tx_dq`, `tx_dqs`) has its own branch of the on-die grid (`Rgrid_*`, an estimated
50 to 100 mOhm), so the testbench reads the current that each one draws. Every VDDQ block returns
through die VSSQ, which reaches board ground through 0.25 nH and 50 mOhm of package, and the VDDQ decap
bank sits between die VDDQ and die VSSQ.

## Testbench

The testbench first trains the slice on its model at the corner, then runs the model's write eye at
the trained ZQ codes, and then runs the lane once with the trained codes and the logic's read sequence.

`find_codes(where)` calls the training of the logic (`kawddr/training.py`, described in the logic
document under training at the corner). Training makes short transistor runs of the blocks at the
corner, writes their figures into a case file of the loop models, and runs phy_ctrl on them in
Verilator.

| figure | from |
|---|---|
| `zq_pu_code`, `zq_pd_code` | zq_cal's chopped search on the replica model, with the legs of a 128-code `tx_slice` sweep at the corner |
| `vref_code`, `delay_code`, `coarse`, `logic_alignment_ui` | read_centring on the read-path model: read levels and the 64 `rx_vref_dac` taps, the strobe delay of `rx_dqs` behind the channel at codes 0 and 127 with the byte's samplers and demultiplexers (m=8), the coarse step, and the read eye of the model's channel |
| read sequence | phy_ctrl's `odt_en`, `preamp_en`, `rcv_en`, `div_rst` and `flush_en` edges of a read at the trained codes, in whole UI after its read command, with the gate trained on the undelayed preamble, and the fall of `drive_en` after the last byte of a write |

The lane takes its read sequence from the same training run (see Sequence below). The bench DRAM
reads as a DRAM does. Its read preamble is four UI of static low (`PREAMBLE_UI` of the training), where
the gate opens, followed by as many toggles as phy_ctrl's `READ_TOGGLES` (6), three more than the
largest alignment that read_centring can pick (`LARGEST_ALIGNMENT`, 3 UI). Counting from the first
toggle, delayed strobe edge j samples data bit j + alignment − 6, so every bit of the burst has its
sampling edge at every trainable alignment, and bit 0 is never sampled by the first strobe pulse, which
leaves the channel narrow (design note on the first falling edge at alignment 3). The DRAM sends the logic's whole burst of 80 bits (ten bytes, `BYTES` of burst_seq) and ends
its strobe with a postamble of `POSTAMBLE_UI` of the training (3 UI, 1.5 tCK) low. Its DQS and DQ
drivers then fade out over 200 ps (`release_at` of `dram_dq`), and both DQS legs settle to the
controller's termination. A gate that is still open then sees a difference within a few tens of mV of
zero, and the receiver shows a late close only if it toggles on it. In our runs it did not (see the
design note on a late gate close), so `fifo_words` catches lost and extra strobe or flush edges, while
the late close itself is seen in the margin that the testbench prints between the gate's close and the
DRAM's release at the pad. The testbench takes the toggle count and the largest alignment from the
logic and keeps no copy of either.

The strobe deck of training runs every code that training asks for at both coarse settings, because
training can pick either. Training asks for codes 0 and 127, so the deck runs four strobe paths, and
the testbench prints the codes it runs in a line starting `strobe sweep deck:`. The text of the
`strobe_pulse_loss` row still names codes 0, 42, 85 and 127 at one coarse setting, the codes of the
earlier deck, but the row judges the codes printed here. The delays handed to
training are those at coarse low. The four receivers share one pad pair, which then carries four
receiver inputs. Against the deck with two paths this moved the flight time at ss from 715.2 to 715.9 ps
and the code-0 delay from 1,207 to 1,206 ps. The deck drives three strobe pulses after the preamble and runs to the
last rising launch plus 0.9 ns of flight, 3.6 ns of strobe delay and 1.5 UI, and it stops if the
flight or a delay passes those allowances (coarse high at ss and code 127 takes about 3.1 ns). For
each path it finds the highest level of clk_rise one steady delay (that of the last pad edge) after
each pad edge. A pulse below half VDD is lost and one below 90 % of VDD is shrunk. Each is printed with
its code, coarse setting, edge and level and counted in `strobe_lost_pulses` and
`strobe_shrunk_pulses`, and `strobe_pulse_min_v` is the lowest pulse of the deck. Training stops on a
lost pulse, because the delays it hands to the loop model would then be wrong.

Bench clocks and the DRAM drive nodes are tanh edges of 40 ps (10 to 90 %) behind 50 ohm, and the
codes and enables are static levels behind 1 kOhm. Smooth edges matter for run time: a PWL corner at
every UI boundary cuts the time step, which roughly doubled the time points a nanosecond.

The seven neighbour DQ sit on die VDDQ and VSSQ as two `neighbour_dq` instances, four copies at PRBS7
offset 22 and three at offset 107. A neighbour has the lane's own grouping of pre-drivers and slices
(`tx_predriver` and `tx_slice`, m=4 and m=2) at the ZQ codes, fed with its pattern through a
behavioural pwl source, and drives a lossless line into the DRAM's 60 ohm. An instance of n copies
multiplies its devices and pad capacitance by n and divides its line impedance, DRAM end and source
resistors by n. Both groups of each neighbour turn off with the lane's DQ driver (`turn`), its four
pull-ups switch to ODT with the lane's termination (`odt_on`), and at the lane's `read_at` the
neighbour's DRAM end drives its own phase with 40 ohm.

The two offsets give the same number of ones and transitions as seven neighbours at offsets 18, 36 ...
126 over the lane's bits, within 0.5 %. On a deck of the neighbours alone the mean VDDQ and VSSQ current
agreed within 0.8 % with that of seven single neighbours, but the copies of a group switch together, so
the ripple current and the die supply noise are about twice as large (see the design note on the lane's
run time). This makes the lane's supply harsher than the byte's, and it cut the neighbours from 2,912
to 832 devices.

### Model comparison

Before the lane run the testbench writes the model's driver, channel and PDN parameter files with the
model testbench's block runs, at the lane's ZQ codes instead of the ZQ search, so that the model and the
transistors share their codes. It then builds the real-number model and takes the far-end write eye of
DQ0, which plays PRBS7 from bit 0 over 64 bits as the lane does. The error of each figure is
|model − transistors| / transistors × 100.

### Sequence

The write runs on the bench's ck200 grid, and the read takes every enable from phy_ctrl's own read
sequence in the training run at the corner. Training prints each edge of one read at the trained codes
in whole UI after the clk_ser and ck800 edge that takes its read command, and the fall of drive_en
after the clk_ser edge that presents the last byte of a write. The lane places its read command on a
rising edge of its own ck200 and each enable that many UI after it.

drive_en reaches the slices through the serialiser, so the testbench applies its latency
(`TX_LATENCY_UI`, 10 UI) to it, and half a UI more on DQS, whose serialiser runs on the DQS clocks.
The logic holds drive_en for one clk_ser cycle after the last byte has entered the serialiser, so the
DQ driver turns off eight UI after written bit 63 has left the serialiser. The data reaches the pad
about 725 ps after the serialiser at tt, and without the extra cycle the driver turned off as bit 63
reached the pad (see the design note on the write postamble). odt_en, preamp_en and div_rst reach
the slices at the logic's times. rcv_en opens and closes `round_trip_s` of the training (1.0 ns)
later than the logic's times. That is the stated bound on the gate's round trip, from the strobe
port to the flop that samples the preamble and from the gate flop to rcv_en, which the flow holds.
flush_en follows its ck800 edge by 100 ps, a flop's clock to output. Placed on the edge itself it
would race the flush latch, which the same ck800 edge closes, and give one flush pulse more or less. The read command is the earliest ck200 rising edge at
which the termination comes on after both drivers are off. The DRAM drives bit 0 (latency − 1) ck200
cycles after the command, the read latency of the logic, and the flight time from the training's
strobe deck brings it to the pad, as in the logic's read-path model. The enables therefore sit where
the logic put them against the strobe.

| time | event |
|---|---|
| 0 | supplies on, `div_rst` high, receiver off, DQ driver on sending ones, DQS driven low |
| 0.3 ns | first ck200, ck400 and ck800 rising edge (DQS clocks 312.5 ps later) |
| 0.3 ns | word 0 latched: the write preamble (DQS low) |
| 5.3 to 40.3 ns | words 1 to 8 latched: bits 0 to 63 of PRBS7, DQS toggling at the centre of each bit |
| 11.55 ns | bit 0 leaves the serialiser (10 UI after its ck200 edge) |
| 45.3 ns | read command, on the ck200 rising edge after the one that latches word 8 |

The read then runs as below, in UI after the read command's edge. Times at the pad add the flight
time to the DRAM's drive (716.9 ps at tt). The logic's times are those of the training at every corner
in the runs of f7d3715 below, which agree to the UI at tt, ss and ff.

| UI | event |
|---|---|
| 8 | drive_en falls in the logic, 16 UI after the ck200 edge that latches word 8 |
| 9 to 10 | written bit 63 leaves the serialiser |
| 18 | DQ drivers off (drive_en plus `TX_LATENCY_UI`) |
| 18.5 | DQS drivers off |
| 23 | odt_en and preamp_en rise: four slices of each pad to ODT, the pair off, preamps on |
| 29.5 | DRAM termination fades out and its 40 ohm driver fades in (200 ps) |
| 30 | DRAM read preamble, DQS_t low for 4 UI |
| 31 | div_rst falls, while the gate is closed |
| 33 | rcv_en rises in the logic |
| 34.6 | rcv_en rises at the receiver, one round trip (1.0 ns) after the logic, in the static preamble at the pad |
| 34 + flight | first of six preamble toggles at the pad, then one strobe edge a UI |
| 40 + flight | read bit 0 (bit 64 of the sequence) at the pad, DQS rising with it |
| 120 + flight | read bit 79 ends, postamble (DQS_t low) at the pad |
| 122 | rcv_en falls in the logic, and flush_en rises (100 ps after the ck800 edge) |
| 123 | postamble ends at the DRAM, whose DQS and DQ drivers fade out over 200 ps |
| 123.6 | rcv_en falls at the receiver, 0.55 UI before the DRAM lets go of DQS at the pad at tt |
| 124 to 134 | six flush pulses, on the ck800 high phases from 124 |
| 134 | flush_en falls |
| 146 | div_rst rises |
| 147 | odt_en and preamp_en fall |
| 148 to 149 | end of the run, alignment + 3 UI and a word and a UI after flush_en falls |

The termination and preamps come on three UI ahead of the gate training window (`AHEAD` of
read_gate), seven UI plus the flight time before the DRAM's static preamble reaches the pad and 15 UI
plus the flight time before read bit 0, against the 2 ns that the demux bench gives a preamp before its
first edge. Because odt_en rises 23 UI after the command (25 with four toggles, 27 with two), the command edge
that latches word 8 would turn the termination on before the drivers are off, and the read command
moves to the next ck200 edge. The gate opens three UI ahead of the first preamble sample that reads high, which is two
to three UI ahead of the first toggle at the pad, depending on where the flight time falls within a UI.
It closes 89 UI after it opens, and the DRAM's strobe runs 89 UI from its first toggle to its release,
so the round trip takes the same share from both ends. With the flight at tt (1.15 UI) the gate opens
343 ps ahead of the first toggle at the pad and closes 343 ps ahead of the DRAM's release there. A
flight just past a whole UI would leave about 256 ps at each end. The flush pulses reach the
strobe path while the gate is still open, which does no harm, because the receiver's output stays high
through the postamble's low. The testbench prints the whole sequence in ns and UI in a line starting
`lane sequence:`, the gate at the logic's times and at the receiver with its margin to the DRAM's
release in a line starting `read gate:`, and the flush times as `flush_on_ui` and `flush_off_ui`,
which no row reads.

### Figures

The DRAM latches written bit k on the k-th crossing of `DQS_t − DQS_c` at its pad after the write
starts, so the testbench decides each written bit at that crossing against the threshold of the
write eye, and compares all 64 with the bits sent. No other alignment is tried.

The write eye is folded over the 64 written bits from the first falling crossing at the far end (bit 0
is a zero after an idle one), at 256 phases a UI. Its height is the largest vertical opening over the
phases, the lowest one less the highest zero at the best phase. Its width is the open run through that
phase at the threshold halfway across that opening, with the edges interpolated between phases. Both
are taken at the best phase and its own threshold, so they hide slow edges that narrow the eye above
and below the threshold. What a DRAM's receiver mask sees is printed beside them. Each bit is folded
about its own far-end DQS crossing, and `write_mask_opening_mv` is the tallest box 0.55 UI wide,
centred on the crossings, that fits between the lowest one and the highest zero over the whole box.
`write_mask_width_ui` is the widest such box that is 200 mV high. The stretch row `write_eye_mask`
holds the opening at 200 mV or more at ss, where the review's fold gave 137 mV and 0.40 UI, so the gap
to the mask shows while the specification's rows are taken as before.

### Read FIFO

The read FIFO (rd_fifo) writes on the falling edge of `ck4_rise` and skips the first write of a
burst, which holds no new word. Word n holds the received bits 8n to 8n + 7, counted in strobe order
from the first `clk_rise` edge after the divider release with the preamble toggles included, and it is
written at `clk_rise` edge 4n + 8. The testbench takes every falling crossing of `ck4_rise` at half VDD
after the release, drops the first, and reads `qr0 qf0 qr1 qf1 qr2 qf2 qr3 qf3` at each of the others.

- The 6 toggles and the 80 bits fill eleven words, ceil((6 + 80) / 8). The last holds the burst's last
  six strobe edges and the first two flush edges, and the later flush pulses write it, which is why the
  flush is six pulses (12 UI).
- The run goes on until the last word is written and then one word and one UI longer, so the write
  edge that an extra word would bring falls inside it. A run that ends sooner fails unless it already
  shows more than eleven words.
- `fifo_words` counts the writes after the skipped one. A row holds it at exactly 11, so a missing
  flush pulse, a lost strobe edge or an extra pulse fail it. The testbench stops only
  when too few words exist to compare the burst.
- Received bit k holds data bit k + a − 4 at the trained alignment a, so every data bit from 0 to 79
  is compared exactly once, at that alignment and no other. `bits_read` counts them. The errors at
  every alignment from 0 to 3 UI are printed beside them, in lines starting `read scan, not judged:`,
  which no row reads.
- At each of the eleven write edges the setup side is the time from the last crossing of half VDD by
  any of the eight outputs before the edge, and the hold side the time to the first crossing after it.
  `fifo_setup_ps` and `fifo_hold_ps` are the worst over the outputs and the words. A side that meets no
  crossing runs to the start or end of the run, and the testbench says so. Both rows ask for 500 ps,
  which leaves room for the logic's clock tree and the flop's own setup and hold.

The read sampling instant of each compared bit is the `clk_rise` (even bits) or `clk_fall` (odd bits)
rising crossing of half VDD. The preamp outputs' crossings (`amp_p − amp_n` through zero) are folded
onto those instants. The setup side is the shortest time from a crossing to the instant that follows it
within one UI, the hold side the shortest time from an instant to the next crossing within one UI.
`read_centre_offset_ui` is half their difference, the distance of the sampling instant from the centre
of the data eye at the sampler inputs.

| figure | meaning |
|---|---|
| `bit_errors` | written plus read errors |
| `write_bit_errors`, `read_bit_errors` | each on its own |
| `bits_written`, `bits_read` | bits decided and compared, counted as they are compared (64 and 80 when every bit arrives) |
| `fifo_words` | read FIFO writes after the skipped one (11 for a whole burst) |
| `fifo_setup_ps`, `fifo_hold_ps` | worst setup and hold of the eight demultiplexer outputs at the FIFO's write edges |
| `gate_round_trip_ps` | the bound by which rcv_en is placed after the logic's times |
| `gate_open_margin_ps`, `gate_close_margin_ps` | rcv_en at the receiver ahead of the first preamble toggle at the pad, and ahead of the DRAM's release of DQS there (negative when late) |
| `logic_alignment_ui` | the alignment that training found, at which the read bits are compared |
| `read_strobe_ui` | strobed UI that the DRAM drives from bit 0 on, the logic's burst |
| `flush_on_ui`, `flush_off_ui` | flush_en's rise and fall after the read command |
| `read_setup_ps`, `read_hold_ps`, `read_centre_offset_ui` | sides of the read sampling instant in the eye at the sampler inputs, and its distance from the centre |
| `write_eye_height_mv`, `write_eye_width_ui` | far-end pad, folded over the 64 written bits, at the best phase |
| `write_mask_opening_mv`, `write_mask_width_ui` | far-end pad, folded about each bit's DQS crossing: a 0.55 UI box and a 200 mV box |
| `write_energy_pj` | energy a written bit from the slice's own VDD and VDDQ: `tx_dq`, plus `tx_dqs` over eight |
| `write_dqs_offset_ui` | largest distance (absolute) of a write DQS crossing at the DRAM pad from the nearest DQ eye centre there, over the written burst |
| `write_dqs_mean_offset_ps`, `write_dqs_crossings` | mean signed offset (positive when DQS is late) and the number of crossings taken |
| `strobe_lost_pulses`, `strobe_shrunk_pulses`, `strobe_pulse_min_v` | clk_rise pulses of the training strobe deck below half VDD and below 90 % of VDD, and the lowest pulse |
| `model_write_eye_height_mv`, `model_write_eye_width_ui` | the model's far-end write eye of DQ0 at the same corner, codes and pattern |
| `eye_height_error_pct`, `eye_width_error_pct` | model against transistors, in percent of the transistor figure |
| `cpu_s`, `cpu_ngspice_s`, `cpu_lane_transient_s` | user and system CPU time of the testbench process with its ngspice runs, of the ngspice runs alone, and of the lane transient alone |

The write energy takes the supply current of `tx_dq` and `tx_dqs` over the 64 written bits. The DRAM
termination and the neighbours are outside it. The bench clock sources charge the clock pins of the
serialisers themselves, so that part of the clock power is not in the figure.

The DQ eye centre at the DRAM pad is that of the write-eye measurement, one per written bit. The DQS
crossings are the zero crossings of `DQS_t - DQS_c` at the DRAM pad that fall within half a UI of
those centres, 64 for 64 written bits, and each is placed against the nearest centre.

`KAWDDR_PLOTS=1` makes the testbench draw the write eye into `doc/img/write_eye.png`.

## Results

### Whole burst into the FIFO

With six read toggles, `signoff sim signoff/slice.toml lane --corner CORNER` at f7d3715 (three corners
side by side, schematic cells with the extracted delay line) gave the figures below. Training found the
same codes and alignments as with four toggles. Each corner simulates 64 bits written and 80 read and
compared, which proves no error rate.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `vref_code`, `coarse`, `delay_code`, `logic_alignment_ui` | 28, 0, 68, 2 | 28, 0, 57, 3 | 28, 0, 40, 1 | |
| `bit_errors` | 0 | 0 | 0 | 0 |
| `bits_written`, `bits_read` | 64, 80 | 64, 80 | 64, 80 | 64, 63 or more |
| `fifo_words` | 11 | 11 | 11 | exactly 11 |
| `fifo_setup_ps`, `fifo_hold_ps` | 2,252, 2,182 | 2,151, 2,216 | 2,326, 2,044 | at least 500 each |
| `read_setup_ps`, `read_hold_ps` | 193.2, 244.2 | 169.8, 236.4 | 212.7, 224.7 | |
| `read_centre_offset_ui` | 0.04079 | 0.05329 | 0.009604 | at most 0.1 |
| `gate_close_margin_ps` (close to the DRAM's release at the pad) | 343 | 342 | 342 | at least 0 |
| `cpu_s`, `cpu_lane_transient_s` | 2,291, 1,713 | 2,187, 1,653 | 2,169, 1,612 | 900 a corner (plan) |

The write figures are those of the table below to the printed digits, since the write does not see the
read preamble. At ss the worst setup is now 169.8 ps, against 111.2 ps for bit 0 and 169 ps for the next
worst bit with four toggles.

The figures below come from `signoff sim signoff/slice.toml lane --corner CORNER` at d770262, one run a
corner side by side, on the schematic cells with the extracted delay line. The logic trains alignments
0 to 3 with four preamble toggles (before the change to six), rcv_en sits one round trip (1.0 ns) after the logic's times, the
DRAM lets go of the bus after a three-UI postamble, and six flush pulses write the last word. Each corner
simulates 64 bits written and 80 read and compared, which proves no error rate.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `zq_pu_code`, `zq_pd_code` | 31, 31 | 62, 63 | 7, 11 | |
| `vref_code`, `coarse`, `delay_code`, `logic_alignment_ui` | 28, 0, 68, 2 | 28, 0, 57, 3 | 28, 0, 40, 1 | |
| `strobe_lost_pulses`, `strobe_shrunk_pulses`, `strobe_pulse_min_v` | 0, 0, 1.20 | 0, 0, 1.14 | 0, 0, 1.26 | 0, 0 |
| `bit_errors` | 0 | 0 | 0 | 0 |
| `bits_written`, `bits_read` | 64, 80 | 64, 80 | 64, 80 | 64, 63 or more |
| read scan, errors at alignments 0, 1, 2, 3 (not judged) | 42, 41, 0, 41 | 36, 42, 41, 0 | 41, 0, 41, 42 | |
| `fifo_words` | 11 | 11 | 11 | exactly 11 |
| `fifo_setup_ps`, `fifo_hold_ps` | 2,250, 2,180 | 2,149, 2,291 | 2,325, 2,041 | at least 500 each |
| `read_setup_ps`, `read_hold_ps` | 199.9, 245.1 | 111.2, 236.6 | 212.6, 224.5 | |
| `read_centre_offset_ui` | 0.03615 | 0.1003 | 0.009473 | at most 0.1 (missed at ss) |
| `write_eye_height_mv`, `write_eye_width_ui` | 363.3, 0.8249 | 328.0, 0.7846 | 396.9, 0.8402 | at least 200, 0.55 at ss |
| `write_mask_opening_mv`, `write_mask_width_ui` | 120.3, 0.3684 | 99.47, 0.3164 | 129.1, 0.3953 | at least 200 at ss (stretch) |
| `write_energy_pj` | 2.401 | 2.153 | 2.658 | at most 15 at tt |
| `write_dqs_offset_ui`, `write_dqs_mean_offset_ps` | 0.08192, −26.23 | 0.09145, −29.47 | 0.08207, −23.91 | at most 0.1 |
| `eye_height_error_pct`, `eye_width_error_pct` | 6.434, 5.095 | 4.934, 9.356 | 7.586, 5.436 | at most 20 |
| `cpu_s`, `cpu_lane_transient_s` | 2,482, 1,775 | 2,506, 1,793 | 2,447, 1,763 | 900 a corner (plan) |

- At every corner the FIFO is written after clk_rise edges 8, 12 ... 48, eleven words after the
  skipped write at edge 4, and every data bit is compared once at the trained alignment. The last
  write's hold side meets no crossing before the end of the run, and the testbench says so. The worst
  hold comes from an earlier word.
- The FIFO's setup and hold leave more than 1.5 ns each over the rows' 500 ps at every corner.
- The flush bench, which runs outside CI, follows the same toggles, postamble and flush. Run with
  `signoff sim signoff/slice.toml flush --corner CORNER` at cd8a6a2 on tt, ss and ff, it gave six
  flush pulses at both of its settings, no runt, and the last word (four burst edges and four flush
  edges) without error at every corner.
- The gate closes 342 ps (ss, ff) and 343 ps (tt) before the DRAM's release reaches the pad, and no
  extra strobe edge or FIFO write appears. It opens by the same margin ahead of the first toggle,
  because the gate's span and the strobe's both run 87 UI with four toggles. The runs at 849eab5 print both as
  `gate_open_margin_ps` and `gate_close_margin_ps` (343.1 ps at tt, 342 at ss, 341.5 at ff).
- The three corners were run again at 849eab5, which adds the two margin figures and changes no
  other part of the lane testbench. Every other figure came out the same to the printed digits, and
  the CPU times were 2,177, 2,116 and 2,083 s (lane transient 1,578, 1,538 and 1,502 s) at tt, ss and
  ff on a quieter machine.
- At ss `read_centre_offset` misses by 0.0003 UI. Read bit 0 is sampled by the first falling strobe
  edge after the static preamble at alignment 3, and that edge comes 78 ps early (see the design
  note on read bit 0 at alignment 3). Without bit 0 the offset would be about 0.054 UI.
- The lane transient now runs to 148 UI after its read command (149 at ss), 137.8 ns at tt against
  117.2 ns before, and took 7,017 time points and 29,398 iterations at tt (1,909 s of analysis in
  ngspice's count) with the three corners and other simulations sharing the machine.

### Read sequence from the logic

The tables from here on are earlier runs, with two preamble toggles, a one-UI postamble and 63 bits
compared. With the read sequence taken from phy_ctrl (termination, preamps, gate and divider reset at the
logic's times, the driver held one clk_ser cycle after the write, the DRAM's whole 80-bit burst and a
one-UI postamble), `signoff sim signoff/slice.toml lane --corner tt` at 8addf9a gave the figures
below, on the schematics with the extracted delay line. The run simulates 64 bits written and 63 read
and compared, which proves no error rate. ss and ff were not run with this sequence.

| figure | tt | before (clean-clone run of 9671df1) | specification or target |
|---|---|---|---|
| bit errors, bits written / read | 0, 64 / 63 | 0, 64 / 63 | 0 |
| trained coarse, fine code, alignment | 0, 70, 2 UI | 0, 70, 2 UI | |
| read scan, errors at alignments 0, 1, 2 (not judged) | 34, 36, 0 | | |
| read sampling instant from the eye centre | 0.0168 UI | 0.017 UI | at most 0.1 UI |
| read setup / hold at the samplers | 202.4 / 223.4 ps | 202 / 224 ps | |
| write eye height, width | 363.4 mV, 0.8249 UI | 363 mV, 0.825 UI | 200 mV, 0.55 UI at ss |
| write mask opening (0.55 UI box), width (200 mV box) | 121.0 mV, 0.370 UI | | 200 mV at ss (stretch) |
| write DQS offset, mean | 0.0823 UI, −26.0 ps | 0.083 UI | at most 0.1 UI |
| write energy | 2.401 pJ/bit | | at most 15 at tt |
| model eye height, width error | 6.41, 5.10 % | | at most 20 % |
| CPU (s): whole bench, lane transient | 2,470, 1,825 | 2,254 | 900 a corner (plan) |

The read comes out as before, and the turnaround moved no read figure by more than 1 ps. The lane
transient now ends 123 UI after its read command at 117.2 ns, about 14 ns later than before, and took
5,962 time points and 24,998 transient iterations (1,814 s of analysis) against about 5,260 points
before. The first run of this sequence (at 1a45dca) turned the driver off as written bit 63 reached
the pad, counted it wrong and closed the folded write eye to 3.3 mV, which the design note on the
write postamble describes.

### Last whole run

The clean-clone `.ci/run` of 9ab6f79 (2026-12-21) ran the lane with the read sequence from phy_ctrl,
the logic's whole burst with a normal postamble and the flush stage in the strobe path. Each corner
simulates 64 bits written and 63 read and compared, which proves no error rate.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| bit errors, bits written / read | 0, 64 / 63 | 0, 64 / 63 | 0, 64 / 63 | 0 |
| trained coarse, fine code, alignment | 0, 68, 2 UI | 0, 8, 2 UI | 0, 40, 1 UI | |
| read sampling instant from the eye centre | 0.03437 UI | 0.1029 UI | 0.01372 UI | at most 0.1 UI (missed at ss) |
| read setup / hold at the samplers | 200.4 / 243.4 ps | 282.2 / 153.5 ps | 208.3 / 225.5 ps | |
| write eye height, width | 363.3 mV, 0.8249 UI | 328 mV, 0.7846 UI | 396.9 mV, 0.8402 UI | 200 mV, 0.55 UI at ss |
| write DQS offset | 0.08192 UI | 0.09145 UI | 0.08207 UI | at most 0.1 UI |
| write energy | 2.401 pJ/bit | 2.153 pJ/bit | 2.658 pJ/bit | |
| CPU (s), lane transient | 2,531, 1,736 | 2,421, 1,689 | 2,554, 1,749 | 900 a corner (plan) |

At ss the sampling instant is late by 64 ps, because the trained alignment-2 run is clipped at code 0
(see the strobe document); it stands in the open items. The tables below are earlier runs.

### Extracted delay line

With the delay line's extracted netlist in place of its schematic, the lane gave the figures below (tt
and ff from the clean-clone run of 9671df1, ss from `signoff sim signoff/slice.toml lane --corner ss` at
9effa22). Each corner simulates 64 bits written and 63 read and compared, which proves no error rate.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| bit errors, bits written / read | 0, 64 / 63 | 0, 64 / 63 | 0, 64 / 63 | 0 |
| trained coarse, fine code, alignment | 0, 70, 2 UI | 0, 8, 2 UI | 0, 41, 1 UI | |
| read sampling instant from the eye centre | 0.017 UI | 0.097 UI | 0.001 UI | at most 0.1 UI |
| read setup / hold at the samplers | 202 / 224 ps | 269 / 148 ps | 213 / 214 ps | |
| write eye height, width | 363 mV, 0.825 UI | 328 mV, 0.784 UI | 397 mV, 0.841 UI | 200 mV, 0.55 UI at ss |
| write DQS offset | 0.083 UI | 0.091 UI | 0.083 UI | at most 0.1 UI |
| CPU (s) | 2,254 | 1,994 | 2,293 | 900 a corner (plan) |

At ss the extracted line's strobe delay at code 0 (1650 ps) lies only 47 ps ahead of the centre of
alignment 2 at coarse low, the last alignment the logic trains, so training centres that eye near the
start of the sweep (code 8), and the sampling instant sits 0.097 UI from the eye centre, late by most of the row's
0.1 UI. The write path does not carry the line, and its figures are those of the schematic runs.

### Clean-clone run

The figures below come from the clean-clone `.ci/run` of commit 0d0b9a9 on the schematics, after the
logic's training took the DQ path's pad-to-sampler delay into its read window. That run was stopped
before its verdict (the README says why), but the lane had finished at all three corners. Each corner
simulates 64 bits written and 63 read and compared, which proves no error rate.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `zq_pu_code`, `zq_pd_code` | 31, 31 | 62, 63 | 7, 11 | |
| `vref_code`, `coarse`, `delay_code`, `logic_alignment_ui` | 28, 1, 57, 2 | 28, 0, 47, 2 | 28, 0, 89, 1 | |
| `strobe_lost_pulses`, `strobe_shrunk_pulses`, `strobe_pulse_min_v` | 0, 0, 1.20 | 0, 0, 1.14 | 0, 0, 1.26 | 0, 0 |
| `bit_errors` | 0 | 0 | 0 | 0 |
| `bits_written`, `bits_read` | 64, 63 | 64, 63 | 64, 63 | 64, 63 |
| read scan, errors at alignments 0, 1, 2 (not judged) | 33, 36, 0 | 33, 36, 0 | 35, 0, 36 | |
| `read_setup_ps`, `read_hold_ps` | 193.3, 223.1 | 184.2, 235.1 | 186.6, 239.3 | |
| `read_centre_offset_ui` | 0.0239 | 0.0408 | 0.0422 | at most 0.1 |
| `write_eye_height_mv` | 363.4 | 328.0 | 397.1 | at least 200 at ss |
| `write_eye_width_ui` | 0.8248 | 0.7844 | 0.8406 | at least 0.55 at ss |
| `write_mask_opening_mv` (0.55 UI box) | 120.9 | 100.0 | 129.6 | at least 200 at ss (stretch) |
| `write_mask_width_ui` (200 mV box) | 0.370 | 0.317 | 0.396 | |
| `write_energy_pj` | 2.401 | 2.153 | 2.658 | at most 15 at tt |
| `write_dqs_offset_ui` | 0.0823 | 0.0909 | 0.0826 | at most 0.1 |
| `eye_height_error_pct`, `eye_width_error_pct` | 6.41, 5.10 | 4.93, 9.37 | 7.55, 5.38 | at most 20 |
| `cpu_s` | 2,320 | 2,140 | 2,381 | at most 900 |

With the DQ path's delay in training, the samplers fire within 0.05 UI of the centre of the eye that
they see at every corner. The runs below, made before that change, show the miss it mended.

### Compare at the trained alignment

The figures below come from `signoff sim signoff/slice.toml lane` on the schematics (transistors with
the kit's junction models and estimated wire loads; the delay line is not drawn yet), with the read
preamble's toggles, the compare at the logic's alignment, the written bits decided at the DQS crossings
and the strobe deck at both coarse settings. The ss run at 065570d took the written burst up to the
turnaround at the serialiser, which the last DQS crossing at the DRAM reaches after it, and printed
`bits_written` 63. Its figures below were taken again from the same run's waveform by the testbench's
figure code of d11c5f5, which counts 64 crossings from the first, and only `bits_written` changed. The
tt and ff runs are at d11c5f5. Each corner simulates 64 bits written and 63 read and compared, which
proves no error rate, and ngspice adds no device noise in transient.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `zq_pu_code`, `zq_pd_code` | 31, 31 | 61, 62 | 7, 11 | |
| `vref_code`, `coarse`, `delay_code`, `logic_alignment_ui` | 28, 1, 41, 2 | 28, 0, 34, 2 | 28, 0, 73, 1 | |
| `strobe_lost_pulses`, `strobe_shrunk_pulses`, `strobe_pulse_min_v` | 0, 0, 1.20 | 0, 0, 1.14 | 0, 0, 1.26 | 0, 0 |
| `bit_errors` | 0 | 0 | 0 | 0 |
| `bits_written`, `bits_read` | 64, 63 | 64, 63 | 64, 63 | 64, 63 |
| read scan, errors at alignments 0, 1, 2 (not judged) | 33, 36, 0 | 33, 36, 0 | 35, 0, 36 | |
| `read_setup_ps`, `read_hold_ps` | 93.3, 328.2 | 49.6, 365.0 | 121.8, 303.7 | |
| `read_centre_offset_ui` | 0.188 | 0.252 | 0.1455 | at most 0.1 |
| `write_eye_height_mv` | 363.4 | 327.5 | 397.1 | at least 200 at ss |
| `write_eye_width_ui` | 0.8248 | 0.7865 | 0.8406 | at least 0.55 at ss |
| `write_mask_opening_mv` (0.55 UI box) | 120.9 | 99.5 | 129.6 | at least 200 at ss (stretch) |
| `write_mask_width_ui` (200 mV box) | 0.370 | 0.315 | 0.396 | |
| `write_energy_pj` | 2.401 | 2.140 | 2.658 | at most 15 at tt |
| `write_dqs_offset_ui` | 0.0823 | 0.0913 | 0.0826 | at most 0.1 |
| `eye_height_error_pct`, `eye_width_error_pct` | 6.41, 5.10 | 4.78, 9.12 | 7.55, 5.38 | at most 20 |
| `cpu_s` | 2,307 | 2,235 | 2,119 | at most 900 |

The scan counts 62 bits at alignment 0 because the strobe stops where the trained alignment needs
it. The read sampling instant sits close to the centre of the eye at the DQ pad (setup and hold 194 and
246 ps at ss, 211 and 225 ps at tt, 223 and 211 ps at ff, against Vref), but the preamp outputs cross
118 to 155 ps after the pad at ss, 103 to 134 ps at tt and 90 to 112 ps at ff, and training places the
eye at the pad. The samplers therefore fire
early in the eye that they see, and `read_centre_offset` misses 0.1 UI. The write eye taken at its best
phase meets the specification with margin, while a 0.55 UI mask about the DRAM's own DQS crossings fits
only 100 to 121 mV, so the stretch row shows the gap.

### Earlier runs

The figures below come from the clean-clone `.ci/run` of commit 73abf8e, on the schematics
(transistors with the kit's junction models and estimated wire loads), with the preamp, the seventh trim
finger, the ZQ comparator and the sixteen-stage delay line in place. The delay line is not drawn yet, so
the run uses its schematic. Each corner simulates 64 bits written and compared at the far end, 71 bits
driven by the DRAM and 63 of them compared after the demultiplexers. A run this short proves no error
rate, and ngspice adds no device noise in transient.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `zq_pu_code`, `zq_pd_code` | 30, 30 | 61, 61 | 6, 10 | |
| `vref_code` | 28 | 28 | 28 | |
| `delay_code` (coarse setting low) | 11 | 36 | 75 | |
| `strobe_lost_pulses`, `strobe_shrunk_pulses` | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `bit_errors` | 0 | 0 | 0 | 0 |
| `bits_written`, `bits_read` | 64, 63 | 64, 63 | 64, 63 | 64, 63 |
| `read_alignment_ui` | 1 | 2 | 1 | |
| `write_eye_height_mv` | 357 | 315 | 388 | at least 200 at ss |
| `write_eye_width_ui` | 0.816 | 0.749 | 0.827 | at least 0.55 at ss |
| `write_energy_pj` | 2.07 | 1.84 | 2.29 | at most 15 at tt |
| `write_dqs_offset_ui` | 0.079 | 0.105 | 0.077 | at most 0.1 |
| `cpu_s` | 1,755 | 1,767 | 1,826 | 600 at tt, 900 at ss |

The sixteen-stage line takes 1,165 ps at code 0 at ss, so the ss sample lands two UI after the eye that
the strobe edge launched, and the read comparison finds the bits at an alignment of 2 UI. An earlier ss
run that compared alignments 0 and 1 only (`signoff sim` at c8449bb) counted 34 of 63 read bits wrong,
and one before it stopped on the sweep's first 2.5 ns delay allowance (clean-clone run of 8103f72).
No code lost or shrank a strobe pulse at any corner. The write DQS crossing at the DRAM pad comes early
on average and misses 0.1 UI at ss by 0.005 UI. The seventh trim finger slowed the launch, and write
energy rose from 1.68 to 2.07 pJ/bit at tt. The CPU times were taken with eight benches sharing eight
cores.

Before these blocks came in, the lane at commit 20458a1 gave 0 errors at tt and ss, 384 and 354 mV of
write eye, 0.070 and 0.091 UI of write DQS offset, and 1,250 and 1,201 s of CPU, and at ss it lost the
first clk_rise pulse at code 127 on the eight-stage line.

The first runs with the neighbour pre-drivers (commits 6843deb and 0221fdc) are withdrawn, because
their neighbour enables ran away outside the turnaround ramp (see the design note on the neighbour
enables). Their strobe sweeps and codes do not involve the neighbours and agree with the figures above.

### Grouped neighbours and the model comparison

The figures below come from `signoff sim signoff/slice.toml lane` at commit 7438e1f, on the same
schematics, with the seven neighbours in two groups and the model's write eye beside the transistors'.
The codes are those of the table above.

| figure | tt | ss | ff | specification or target |
|---|---|---|---|---|
| `bit_errors` (of 64 written and 63 read) | 0 | 0 | 0 | 0 |
| `read_alignment_ui` | 1 | 2 | 1 | |
| `write_eye_height_mv` | 356.9 | 315.7 | 388.7 | at least 200 at ss |
| `write_eye_width_ui` | 0.8112 | 0.7434 | 0.8255 | at least 0.55 at ss |
| `write_energy_pj` | 2.075 | 1.839 | 2.295 | at most 15 at tt |
| `write_dqs_offset_ui` | 0.0833 | 0.1112 | 0.0825 | at most 0.1 |
| `model_write_eye_height_mv` | 377.0 | 333.1 | 418.8 | |
| `model_write_eye_width_ui` | 0.8724 | 0.8333 | 0.8798 | |
| `eye_height_error_pct` | 5.63 | 5.52 | 7.76 | at most 20 |
| `eye_width_error_pct` | 7.56 | 12.09 | 6.57 | at most 20 |
| `cpu_s` | 1,408 | 1,336 | 1,621 | 600 at tt, 900 at ss |

Against the runs above, the grouped neighbours moved the write eye by less than 1 % in height and width
at tt and ss and the energy by less than 0.3 %. The write DQS offset grew by 0.004 UI at tt and 0.006
UI at ss, most likely from the doubled supply ripple of the grouped neighbours, which we did not
separate from other causes. At ss it misses 0.1 UI by 0.011 UI. At ff the figures agree with the
runs above within 0.3 %, and the write DQS offset grew by about 0.005 UI.

The model's eye is higher and wider than the transistors' at every corner, by 5.5 to 7.8 % in height
and 6.6 to 12.1 % in width. The width error is largest at ss, where the transistor eye closes most.

![Write eye at the far-end pad, tt](img/write_eye.png)

The plot comes from `signoff sim signoff/slice.toml lane --corner tt` on the schematic at commit d11c5f5
(ZQ codes 31 and 31, 363.4 mV and 0.825 UI over the 64 written bits). It was drawn afterwards from that
run's saved far-end waveform by the testbench's own figure code. The lane of the clean-clone run of
0d0b9a9 gave the same write eye at tt to the printed digits (363.4 mV, 0.8248 UI), and the plot was
not redrawn from it.

### Supply networks in the pdn testbench

The pdn testbench uses the same `pdn_vddq` with its VSSQ path and the same neighbours. Its die VDDQ
figures are now die VDDQ against die VSSQ, the rail that the VDDQ blocks see, and it prints the bounce
of die VSSQ against board ground beside them. Its write burst runs eight `neighbour_dq` with their
pre-drivers as transistors, each with its group of four and its pair merged into one group of six
while it writes (see the design note on the PDN bench's run time). The figures come from
`signoff sim signoff/slice.toml pdn --corner ss` on the schematic at commit 20458a1.

| figure (ss) | with VSSQ package | before (ideal VSSQ, no neighbour pre-drivers) | target |
|---|---|---|---|
| `vddq_z_peak_ohm`, `vddq_z_peak_mhz` | 0.74 ohm, 158 MHz | 0.48 ohm, 240 MHz | |
| `vddq_pkpk_mv`, eight DQ reading | 29.7 | 24.3 | at most 30 |
| `vssq_pkpk_mv`, eight DQ reading | 32.3 | | |
| `vddq_aligned_pkpk_mv`, all on one phase | 64.5 | 50.6 | at most 30 (stretch), not met |
| `vddq_write_pkpk_mv`, `vssq_write_pkpk_mv`, eight DQ writing | 14.0, 7.0 | 14.9 | |
| `vdd_pkpk_mv`, estimated load | 9.1 | 9.1 | at most 30 |

The second package path doubles the loop inductance between the bank and the board, so the bank's
resonance drops to 158 MHz and its peak rises by half. The reading case stays just inside 30 mV.

### Run time

The testbench prints its own CPU time: `cpu_s` is the user and system time of the testbench process
together with the ngspice runs it waits for, and `cpu_ngspice_s` the ngspice runs alone. In the runs
above it took 2,235 s at ss, 2,307 s at tt and 2,119 s at ff beside five to seven other workers' runs,
of which the lane transient's analysis took 1,598, 1,623 and 1,331 s for 5,230 to 5,261 time points and
21,613, 22,867 and 23,312 Newton iterations. On the quieter machine of 7477d3c the ss transient took 1,005 s for the same count, so the
cost of an iteration, not the count, follows the machine's load. The largest step is set to 20 ps
explicitly. A 40 ps step and longer channel spans were tried and cut the iterations by 5 % or less (see
the design note on the lane's run time), so neither is used and no reference run was needed. The plan's
900 s a corner is not met, and the run stands in `signoff/pending`. On the loaded machine a run takes
more than half of the testbench's 60 minutes.

### Not run

The ss run was not repeated at d11c5f5, whose only change to the testbench is the end of the written
burst, so its `bits_written` of 64 is taken from the ss waveform of 065570d. The lane keeps
chgtol=1e-12, whose reference run at the default (design note on the lane's run time) moved the eye and
the energy by 0.3 % or less but predates the read centre offset and the mask figures. No reference run
at the default chgtol was made for those. The crossed corners and the extracted delay line were not run
in the lane.


With the whole burst, the crossed corners were not run, and no whole lane run placed rcv_en at the
logic's own times for comparison. The burst deck of the design note on read bit 0 at alignment 3 made
that comparison on the strobe path alone at ss.
