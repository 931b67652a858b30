# Read path

Each DQ is read by a continuous-time preamplifier (rx_preamp) that compares the pad with vref and
drives two StrongARM samplers. The preamp's gain of about 4 sets the input-referred offset and
keeps the samplers' kickback off the pad and off vref, so the samplers can be small. The rise
sampler fires on clk_rise and the fall sampler on clk_fall, both from the strobe delay line. Each
sampler holds its decision for a whole strobe period and feeds a 1:4 latch demultiplexer. The
rise demultiplexer is clocked by the fall divider (ck2_fall, ck4_fall) and the fall demultiplexer
by the rise divider, so every decision is taken into the first rank one UI after its sampler
fired, whatever the decision's amplitude. One rx_vref_dac per byte sets vref from an rppd ladder,
and each DQ adds 13.5 pF of its own decoupling on vref.

The preamp is enabled at the turnaround and draws no current outside reads.

All figures below come from the schematics (transistors with kit junction models and estimated
wire loads). No block of the read path is drawn yet.

## Ports

| block | ports | supply |
|---|---|---|
| rx_dq (spice) | pad vref en clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall qr3 qr2 qr1 qr0 qf3 qf2 qf1 qf0 vdd vss vddq vssq | VDD (vref decoupling to VDDQ and VSSQ) |
| rx_preamp | inp inn en outp outn vdd vss | VDD |
| rx_sampler | inp inn clk outp outn vdd vss | VDD |
| rx_demux | d ck2 ck4 q3 q2 q1 q0 vdd vss | VDD |
| rx_strobe_divider | clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss | VDD |
| rx_vref_dac | code5 code4 code3 code2 code1 code0 vref vddq vssq | VDDQ |

outp is high when inp was above inn at the clk edge. The preamp's outp is above its outn when inp
is above inn. en and rst are active high.

## Bit order and timing

After rst falls, r1 and f1 are the first clk_rise and clk_fall edges and r(k), f(k) the k-th.
A byte is the eight UI sampled at r(4j+1), f(4j+1), ..., r(4j+4), f(4j+4):

| UI of the byte | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| output | qr0 | qf0 | qr1 | qf1 | qr2 | qf2 | qr3 | qf3 |
| sampled at | r(4j+1) | f(4j+1) | r(4j+2) | f(4j+2) | r(4j+3) | f(4j+3) | r(4j+4) | f(4j+4) |

- qr3..qr0 change together shortly after f(4j+5), on the rising edge of ck4_fall, and hold for 5 ns.
- qf3..qf0 change together shortly after r(4j+6), on the rising edge of ck4_rise, one UI later.
- Both words are stable across the falling edge of ck4_rise (at r(4j+8)), where the logic should
  take them. The demux bench samples them there.
- The last byte of a burst leaves the demultiplexers three strobe edges after its last bit was
  sampled (r(4j+5), f(4j+5) and r(4j+6) after f(4j+4)), plus the divider and latch delay. The
  strobe must keep toggling for at least these three edges after the last data bit, which the
  8 UI of extra strobe in the lane covers.
- Byte 0 starts on the first clk_rise edge after rst falls. Strobe pulses of a toggling preamble
  count as edges, so the preamble must hold a multiple of four clk_rise edges, or rst must be
  released after it, for bytes to start on bit 0. A shift by whole strobe periods is outside the
  0 and 1 UI alignments that read centring tries.

The delay from the releasing strobe edge to the outputs is printed by the demux bench as
demux_rise_word_ps (from f(4j+5)) and demux_fall_word_ps (from r(4j+6)).

The word boundary follows from the reset state of the dividers. rst sets ck2_rise, ck4_rise and
ck4_fall low and ck2_fall high. With ck2_fall preset high, the rise demultiplexer's words start on
r(4j+1) like the fall demultiplexer's, so the two words of a byte cover the same eight UI.

## Blocks

### rx_preamp

An NMOS pair (64 um / 0.4 um each) on an 80 um / 0.5 um tail drives two rppd loads of about
2 kohm (2 um x 15 um). The tail mirrors a 40 uA reference, set by an 18 kohm rppd from vdd, eight
times (about 320 uA at ss). A PMOS switch, driven by a local inverter from en, feeds the reference,
and an NMOS holds the bias node at vss while en is low, so a disabled preamp draws no current and
its outputs rest at vdd. The en input sees only two small gates.

The input common mode is vref, 50 to 94 % of VDDQ. At the bottom of the range (0.57 V at ss) the
tail keeps about 0.25 V of drain voltage. At the top the pair's drains come close to its gates,
and the gain falls to about 1.6 at ss, where the Vref sweep of read centring only looks for the
failing edge. The pair is 0.4 um long because at 0.2 um its mismatch was twice the area law
(see the note on the pair length).

The gain is set by the ratio of the load and reference resistors and by the pair's gm/Id, so it
tracks the rppd corner.

### rx_sampler

An NMOS input pair (8 um / 0.13 um) on a 6 um clocked tail integrates onto the drains of an
NMOS/PMOS cross-coupled latch (4 um / 0.2 um NMOS, 2 um PMOS). Four 0.6 um PMOS precharge xa, xb,
da and db while clk is low, and two 0.5 um PMOS equalise xa with xb and da with db, which removes
a hysteresis of 12 mV that the small precharge devices left (see the note). xa and xb drive
inverters, whose outputs pull one output of a keeper latch down through 6 um NMOS. The keepers
(3 um PMOS, 0.5 um NMOS) hold the decision for the strobe period and pull the other output up, so
the load on xa and xb does not depend on the stored bit.

The sampler's own offset is divided by the preamp gain, so its devices stay small. Its clock
input is part of the strobe load: the tail, four precharge and two equalising devices put
18.5 fF on clk at ss (sampler bench, the charge of one rising edge over VDD). The strobe path must carry 8 x 18.5 fF on each of clk_rise and clk_fall.

### rx_demux

Fifteen transmission-gate latches with weak clocked keepers form two ranks. The first rank, on
ck2, takes d on the rising edge of ck2 (two latches) and on the falling edge, retimed to the
rising edge (three latches). The second rank does the same for each of the two streams on ck4.
ck4 edges fall at ck2 falling edges, half way through the first rank's outputs, so the second rank
has a full strobe period of setup and hold. Four output inverters drive q3..q0.

### rx_strobe_divider

Four toggle flip-flops: ck2 on each strobe, ck4 on the falling edge of its ck2. In reset, every
master latch forces its output low (NOR) and every slave its inverted output high (NAND). This
state is consistent for either clock level, so the release of rst causes no toggle whether the
idle strobe is high or low, and the first strobe edge after release is the first toggle. rst must
fall while the strobes are idle, before the preamble. Only release with both strobes low was
simulated.

### rx_vref_dac

The ladder is 144 identical rppd units (1 um x 0.6 um): 72 below tap 0, 63 between taps and 9
above tap 63, so tap k is (72 + k)/144 of VDDQ, 50.0 % to 93.75 % in steps of 0.69 %. The ladder
draws about 37 uA. A six-level transmission-gate tree, code0 next to the ladder, selects the tap.
The schematic places the three ladder segments and each level of the tree (lower and upper input
gates) as instance arrays. Ten 30 um x 30 um cap_cmim decouple vref, seven to VDDQ and three to
VSSQ, so that vref follows 0.7 of any VDDQ ripple like a tap near the POD centre.

Each DQ adds ten more units on vref in rx_dq in the same split, because half the byte's pads
falling at a burst start draw about 230 fC through the preamp pairs (see the note on the vref
shift). The byte's vref then carries 122 pF behind about 8 kohm, and vref settles to 1 mV within
about 6 us of a full-scale code step and within about 3 us of the step of two codes that read
centring takes.

## Figures

The sampler bench drives the pad through 27 ohm (the channel in parallel with ODT) and 200 fF, vref
from the DAC at code 29 (70.1 %), and both samplers of one DQ from 50 ohm clock sources with 40 ps
edges. Each sampler is loaded by the first rank of a demultiplexer. The pad alternates between
vref - 10 mV and vref + 10 mV, with vref taken from the DAC's operating point in the same run.
resolve_ps is the time from clk_rise crossing VDD/2 to the later of the rising output reaching
90 % and the falling output reaching 10 % of VDD, worst over two cycles of each sign.
dac_kickback_mv is the largest excursion of vref from its operating point while both samplers clock.

| figure | ss | tt | ff | specification | design target |
|---|---|---|---|---|---|
| resolve_ps, worst of mismatch samples | 540.8, and no decision in sample 10 | | | ≤ 500 ps (ss) | ≤ 350 ps |
| resolve_ps, no mismatch | 471.8 | 328.2 | 245.8 | | |
| vref_min_pct | 50.0 | 50.0 | 50.0 | | 50 % |
| vref_max_pct | 93.75 | 93.75 | 93.75 | | 94 % |
| vref_lsb_mv | 7.92 | 8.33 | 8.75 | | |
| dac_kickback_mv | 3.29 | 4.05 | 4.92 | | ≤ 2 mV |
| demux_errors (2 cases, 24 bits each) | 0 | 0 | 1 | 0 | |
| demux_rise_word_ps | 985 | 704 | 506 | | |
| demux_fall_word_ps | 835 | 597 | 434 | | |

The mismatch row does not meet the specification. Of the 20 samples at ss, sample 10 made a
wrong decision on a +10 mV input (its offset exceeds the input), seven more took longer than
500 ps (501.0 to 540.8 ps, all on the -10 mV input) and eleven resolved within 500 ps (462.8 to
497.5 ps worst of both signs). The figure of sample 20 was not kept from that run. The
kickback in the same samples was 3.27 to 3.34 mV.

Runs: `signoff sim -j 1 signoff/slice.toml sampler --corner ss --samples 20` (first row),
`signoff sim -j 1 signoff/slice.toml sampler --corner CORNER --samples 0` and
`signoff sim -j 1 signoff/slice.toml demux --corner CORNER` for tt, ss and ff.

The demux bench runs both samplers of two rx_dq instances with the strobe divider, one pad at
vref ± 10 mV (slow decisions) and one at full POD swing from 0.4 VDDQ to VDDQ (fast decisions),
24 bits of PRBS7 each with data changing every UI. demux_errors counts the bits of three words
that differ from those sent, over both cases, so a fast decision landing in another bit than a
slow one shows as errors.

At ff the slow case read the first bit of the burst (qr0 of word 0, sampled at r1) as 0, while the
full-swing case read every bit correctly and the slow case every later bit. The first decision
after start-up is the only one that begins from the SR latch's power-up state, and it was not
examined further, so the cause is open. Every other bit of both cases landed in its own demux
bit at every corner, which is the check that design-review finding DR8 asks for.

The word delays grow to about 1 ns at ss because the ck4 clocks pass two toggle flip-flops. A word
still changes at least 1.5 ns before the falling edge of ck4_rise where the logic takes it.

## Open points

- Kickback on vref exceeds the 2 mV target with one DQ (see the table). The sampler bench puts
  one DQ on the DAC, as the transistor lane does. Eight DQ on one DAC kick vref several times as
  hard, which needs local decoupling at each DQ or a much larger DAC capacitor.
- The 3 mV offset target is not met (4.1 mV sigma in the design run above, which is not a bench).
- The two signs of a 10 mV input resolve at different times because the pad, unlike vref, is not
  stiff against the sampler's kickback. A matched 27 ohm, 200 fF filter in front of each
  sampler's inn would balance them and is not built.
- The sampler row fails at ss: sample 10 decides a +10 mV input wrongly and seven samples take
  501 to 541 ps. Meeting it needs lower offset and more speed together than the StrongARM sizing
  here gives.
- demux_errors is 1 at ff (the first bit of the slow case), see above.
