# delay bench: run time

The delay bench on the sixteen-stage line took 2,083 s of CPU at ss, 1,915 s at tt and 1,813 s at
ff in the clean-clone run of 8103f72, against the 22 minutes (1,320 s) that half its 45 minutes
allows and the 800 s a corner that the sign-off budget gives it. The cause is the fine sweep, which
simulates 128 codes of two or three strobe cycles each with a 10 ps step. We cut the read-preamble
case from six bursts to three and made the bench print its CPU time by phase. The bench then took
1,869 s at ss, 1,847 s at tt and 1,823 s at ff, about 31 minutes.

A sweep of one strobe cycle a code, with each code change placed where its node is quiet, needs
42 % of the time points, but it moved the rise delay of the odd codes by up to 6.4 ps at ss and the
largest step from 19.74 to 22.51 ps, over the 20 ps of delay_step. The bench therefore stays at two
or three cycles a code, and its run time stays an open item.

## Decks side by side

The bench's decks are independent once the two span runs have given the sweep's windows, so they
now run as separate one-thread ngspice runs, two at a time, each in its own folder under the run
folder. The span runs go first as a pair. The code groups 64 to 127 and 0 to 63 follow, the longer
first, and the two coarse runs and the read-preamble deck take the core that the shorter group
frees. The decks are the same decks, so no figure moves.

Run at ss: `signoff sim signoff/slice.toml delay --corner ss` at 1bff208, extracted line, with
other simulations keeping the machine's load average at 8 to 10 on its eight cores. The reference
is the delay bench at ss in the clean-clone run of 9ab6f79, which ran its decks one after the other.

| figure | 9ab6f79, one deck at a time | 1bff208, two decks at a time |
|---|---|---|
| range_ps | 1369 | 1369 |
| max_step_ps | 14.63 | 14.63 |
| min_step_ps | 7.122 | 7.122 |
| rise_fall_max_diff_ps | 22.09 | 22.09 |
| insertion_ps | 1655 | 1655 |
| coarse_step_ps | 694.6 | 694.6 |
| preamble_pulse_ps | 456.8 | 456.8 |
| CPU of the bench (s) | 3,815 | 3,617 |
| wall time (s) | 3,815 or more, one deck at a time | 1,922 |

| deck, 1bff208 at ss | wall time (s) | start after the DQ path deck's (s) |
|---|---|---|
| DQ path | 30 | 0 |
| span runs, codes 0 and 127 | 79 and 75 | 31 |
| codes 64 to 127 | 1,681 | 113 |
| codes 0 to 63 | 1,563 | 113 |
| coarse runs, codes 0 and 127 | 76 and 92 | 1,676 and 1,752 |
| read preamble | 127 | 1,794 |

- The wall time is set by the longer code group, which holds 30,465 of the 57,530 time points of
  the sweep. The two groups end within 2 minutes of each other, and the coarse and preamble decks
  fill that gap and add about 2 minutes after it.
- The bench now prints cpu_dq_path_s, cpu_span_s and cpu_decks_s, because the sweep, coarse and
  preamble decks share one phase, and wall_s.
- With the logic's alignment 3 merged (a1d9f8f) the bench took 3,227 s of CPU and 1,647 s of wall
  time at ss (codes 64 to 127 in 1,532 s, codes 0 to 63 in 1,259 s), 2,746 s and 1,415 s at tt and
  2,438 s and 1,271 s at ff, where the clean-clone run of 9ab6f79 took 3,453 and 2,820 s of CPU one
  deck at a time. Every figure but the centre margin at ss is the same to the last printed digit,
  and at tt and ff the centre margin too.
- The CPU does not come down, because the decks are the same. On a machine that gives the bench
  its two cores, its wall time would be about the longer group's CPU plus the span runs, a little
  over half the bench's CPU (an estimate; this run shared the cores).

## One strobe cycle a code

Inside a row the next code raises one column bit and switches one unit cap, on one node. The sweep
held each code for one cycle and placed each such change 100 ps after the measured falling edge had
crossed that cap's node, so the next rising edge reached the node about 470 to 500 ps later and no
other node changed load. A change at a row end moves sixteen bits, so those seven codes kept two or
three cycles and the change 450 ps ahead of the next measured rising crossing, as before. The change
times came from each edge's delay to the line input and to every node, measured at code 0 (a short
run at coarse low) and at code 127 (the coarse-high run), with each stage's delay taken in proportion
to the caps switched on at its node. After the run the bench read the node waveforms and checked the
margins: every one-bit change came 55 ps or more after the falling edge had crossed its node and
469 ps or more before the next rising edge, and every row-end change 210 ps or more after the falling
edge had left the line.

Run at ss: `signoff sim signoff/slice.toml delay --corner ss -j 1` at fe20898, schematic, beside the
reference run below. The reference's codes 64 to 127 come from its own deck, run by hand after the
reference run reached the bench's 45-minute limit.

| figure | reference, two or three cycles | one cycle a code | allowed move |
|---|---|---|---|
| range_ps | 1339.1 | 1338.8 | 13.4 |
| max_step_ps | 19.74 | 22.51 | 0.2 |
| min_step_ps | 4.64 | 4.15 | 0.046 |
| rise_fall_max_diff_ps | 14.73 | 14.5 | 0.15 |
| insertion_ps | 1165 | 1165 | 11.7 |
| centre_margin_ps (coarse, alignment) | 417.3 (1, 3) | 417.3 (1, 3) | 4.2 |
| coarse_step_ps | 605.2 | 605.1 | 6.1 |
| time points of the fine sweep | 49,914 | 20,780 | |
| CPU of the fine sweep (s) | | 1,211 | |
| CPU of the bench (s) | stopped at the 45-minute limit | 1,581 | |

- The allowed move is 1 % of the figure or of its row's limit, whichever is larger.
- The reference's coarse step and centre margin are those of the run at 4ece3d0, whose coarse decks
  are the same. The reference run of today did not reach them.
- The sweep took 142 cycles for the 128 codes and four to warm up, against 361 before. Its points
  cost more CPU each in this run than in the profile below because the machine carried a load
  average of 7 to 13, and the coarse and preamble runs, which are the same decks, took 1.8 times
  their CPU of the profile. On the profile's machine load the sweep would take about 670 s and the
  bench about 880 s at ss, by estimate, still above the 800 s a corner of the budget.
- The preamble figures are the same to the last digit: 256 codes, 532.7 ps, 1147 mV, no edge with
  the gate closed.

Against the reference, code by code:

| row, nodes (odd codes, even codes) | odd codes, rise | odd codes, fall | even codes, rise | even codes, fall |
|---|---|---|---|---|
| 0, n1 and n16 | -2.57 to -0.76 | -0.26 to -0.14 | +0.00 to +0.29 | -0.25 to +0.09 |
| 1, n15 and n2 | -3.05 to -0.35 | -0.12 to +0.05 | +0.20 to +0.60 | +0.21 to +0.37 |
| 2, n3 and n14 | -5.84 to -1.83 | -0.56 to -0.02 | -0.26 to +0.10 | +0.12 to +0.38 |
| 3, n13 and n4 | -3.04 to -0.15 | -0.10 to +0.14 | -0.10 to +0.66 | +1.05 to +1.16 |
| 4, n5 and n12 | -6.25 to -2.27 | -0.26 to +0.19 | -0.06 to +0.31 | +0.03 to +0.36 |
| 5, n11 and n6 | -3.55 to -0.30 | -0.10 to +0.27 | -0.02 to +1.09 | +0.96 to +1.07 |
| 6, n7 and n10 | -6.43 to -2.23 | -0.22 to +0.47 | +0.09 to +0.45 | +0.06 to +0.36 |
| 7, n9 and n8 | -5.95 to -0.35 | +0.03 to +0.42 | +0.17 to +1.43 | +1.22 to +1.80 |

The moves are in ps, one-cycle sweep minus reference. An odd code's last cap sits on the first node
named for its row, an even code's on the second.

Every odd code switches its cap onto an odd-numbered node (n1, n15, n3, n13 and so on), and those
nodes are high once the falling edge has passed, because the line inverts at each stage. An off
cell's plate floats a node swing above its clamp at VDD - Vt while its node is high, so the cell that
turns on there moves more than twice the charge of a change at a low node (an estimate; the plates
were not probed). We take it that the new cap has not settled when the next rising edge arrives. The
error grows along each row with the caps already on that node, which we have not traced. Even codes
switch their caps on even-numbered nodes, which are low after the falling edge, and moved by 1.8 ps
or less.

Further runs by hand at ss, each the bench's own single-code or sweep deck of fe20898:

- Held codes. Codes 46 and 47 were each held for eight cycles and then measured, one run each.
  They gave 1624.34 / 1615.93 ps and 1634.80 / 1626.51 ps rise / fall, against 1624.26 / 1615.89
  and 1634.49 / 1626.60 ps in the reference and 1624.36 / 1616.04 and 1628.65 / 1626.58 ps in the
  one-cycle sweep. The reference is within 0.31 ps of a held code here, and the one-cycle sweep
  6.15 ps off at code 47.
- Changes at a low node. In one run over codes 32 to 47 each even code held two cycles, and the
  change into the odd code after it came 100 ps after the second rising edge had crossed its node,
  while the node was low. The odd codes' rise delays then came within +0.15 to +0.35 ps of the
  reference, code 47 matched its held value, and the even codes moved by 0.33 ps or less. The odd
  codes' fall delays moved by up to -0.60 ps, most likely from the change into the next code, 100 ps
  behind that falling edge. These moves are still larger than the 0.2, 0.15 and 0.046 ps allowed on
  max_step_ps, rise_fall_max_diff_ps and min_step_ps.
- Held codes at the ends of the figures. Codes 0, 1, 15, 16 and 17, each held for eight cycles in
  a run of its own, differ from the reference by -0.15 to +0.36 ps. Their rise step from code 15 to
  16 is 19.57 ps (19.74 ps in the reference) and their fall step from code 0 to 1 is 4.38 ps
  (4.64 ps). Code 17's rise-fall difference is 15.08 ps (14.73 ps), over the 15 ps of
  delay_rise_fall_skew. Held for sixteen cycles, codes 0, 1 and 17 moved by up to 0.15 ps more. The
  fall step from code 0 to 1 stayed 4.38 ps, and code 17's difference came to 14.86 ps. Code 0's
  fall delay grew by 0.36 ps from four cycles of warm-up to eight and by 0.15 ps from eight to
  sixteen, so the off plates settle over tens of cycles, and no held run here is a steady state to
  a tenth of a ps.

The figures of the reference therefore depend on the sweep's timing and warm-up by a few tenths of
a ps, more than the 1 % allowed on min_step_ps and rise_fall_max_diff_ps, and delay_rise_fall_skew
at ss holds by less than that (14.73 ps in the sweep, 14.86 to 15.08 ps for code 17 held).

With this unit cell a code change disturbs the line for longer than the 625 ps between a code's
falling edge and the next code's rising edge, so one cycle a code cannot keep the figures within
1 %. A sweep that does would need a unit whose switching moves less charge into its node, such as
the smaller unit with shared decode that the architecture names. We left the unit cell and the
schematics as they are.

## Reference run at today's method

`signoff sim signoff/slice.toml delay --corner ss -j 1` at f354284, at the bench's defaults, was the
first run. It reached the bench's 45-minute limit during the fine sweep's second group, and signoff
reported every delay row as not measured. The two span runs and codes 0 to 63 had finished. The
deck of codes 64 to 127, as that run wrote it, was then run by hand with ngspice in the same folder,
and the delays of all 128 codes were taken from the two data files with the bench's own measurement.
That deck took 1,402 s of CPU for its 196 cycles. The delays give the same figures as the runs at
4ece3d0 and 661ab13 (table below): range 1339.1 ps, largest step 19.74 ps (rise, code 15 to 16),
smallest step 4.64 ps (fall, code 0 to 1), rise-fall difference 14.73 ps (code 17) and insertion
1165 ps. The coarse and preamble runs were not reached.
Their decks are the same as in the one-cycle run. There the coarse step came out 605.1 ps against
605.2 ps at 4ece3d0, because the sweep's code-0 fall delay moved by +0.09 ps, and the centre margin
and the preamble figures were the same to the last digit.

## Profile

Run at ss before the change (`signoff sim signoff/slice.toml delay --corner ss`, commit 661ab13,
schematic, 2,042 s of CPU with a load average of about ten on the eight cores):

| deck | simulated | time points |
|---|---|---|
| span runs, codes 0 and 127 | 8.95 ns each | 983 each |
| fine sweep, codes 0 to 63 | 206.5 ns | 22,849 |
| fine sweep, codes 64 to 127 | 245.2 ns | 27,065 |
| coarse runs, codes 0 and 127 | 10.2 ns each | 1,119 each |
| read preamble, six bursts | 53.5 ns | 5,556 |

- The fine sweep holds 84 % of the 59,674 time points. At ss codes 0 to 30 take two cycles and
  codes 31 to 127 three, 353 cycles and eight more to warm up.
- A cycle takes about 138 points, 125 from the 10 ps step and the rest from the order and step cuts
  at each DQS edge and code change. A span deck needs 3,320 Newton iterations for its 983 points
  (3.4 a point), and the six-burst preamble deck needed 15,361 for 5,556 (2.8). Both counts come
  from the same decks run by hand with `rusage`.
- Each deck also finds its operating point with gmin stepping (737 iterations) and reads and
  expands the netlist, which took 11 s and 9 s of wall time in the span deck run by hand.
- In a 4 ns span deck run by hand, leaving out the samplers and demultiplexers cut the transient's
  load time by 18 % and the operating point's time by 60 %. The line, the receiver and the divider
  carry the rest.

## What changed

- The read-preamble case runs three bursts (code 0, and code 127 at each coarse setting) instead
  of six. Code 127 bounds the first pulse's height at every code, as the read strobe path
  document argues, so the case now covers every code at both settings. The deck simulates 27.3 ns
  instead of 53.5 ns.
- The bench prints cpu_span_s, cpu_fine_s, cpu_coarse_s, cpu_preamble_s, cpu_ngspice_s and cpu_s
  (user and system time of the bench and its ngspice runs).

The span, fine and coarse decks are unchanged, so their figures are the same to the last digit.

| commit | corner | CPU (s) | range | max step | min step | rise-fall | insertion | half-UI code | coarse step | centre margin | preamble pulse |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8103f72 (clean clone) | tt | 1,915 | 852 | 12.0 | 3.5 | 10.3 | 834 | | | 302.5 | |
| 8103f72 (clean clone) | ff | 1,813 | 530 | 7.4 | 2.0 | 5.1 | 609 | | | 200.2 | |
| 661ab13 | ss | 2,042 | 1339 | 19.74 | 4.64 | 14.73 | 1165 | 32 | 605.2 | 417.3 | 532.7 |
| 4ece3d0 | ss | 1,869 | 1339 | 19.74 | 4.64 | 14.73 | 1165 | 32 | 605.2 | 417.3 | 532.7 |
| 4ece3d0 | tt | 1,847 | 852.2 | 11.97 | 3.45 | 10.34 | 833.6 | 49 | 426.3 | 302.5 | 568.3 |
| 8c4a02d | ff | 1,823 | 529.8 | 7.373 | 1.971 | 5.11 | 609 | 77 | 307.9 | 200.2 | 582.3 |

- Runs after the change are `signoff sim` on the schematic, one corner at a time, at 4ece3d0 for
  ss and tt and at 8c4a02d for ff. The two differ only in how a preamble burst counts its codes.
  CPU is user and system time of the bench and its ngspice runs, with a load average of about ten.
- At ss delay_codes.csv is the same file before and after the change. The 173 s cut is the
  preamble deck's, which now has 2,838 time points. At tt and ff every figure matches the
  clean-clone run within its rounding. There the CPU moved by -3.6 % and +0.6 %, within what the
  load on the machine changes from run to run, so the cut at those corners is not resolved.
- The preamble bursts that remain print the same first-pulse widths at ss as before: 532.7 ps at
  code 0, and 556.5 and 577.5 ps at code 127 with coarse low and high.

| phase, CPU (s) | ss | tt | ff |
|---|---|---|---|
| span runs | 88.85 | 112.5 | 77.71 |
| fine sweep | 1,598 | 1,529 | 1,501 |
| coarse runs | 90.73 | 96.57 | 137.4 |
| read preamble | 91.8 | 108.7 | 106.3 |
| whole bench | 1,869 | 1,847 | 1,823 |

## What was tried and left

- `bypass=1` in a span deck gave the same waveforms to the last digit and took as long, so
  ngspice does not bypass the kit's PSP devices, which it loads as compiled models.
- `abstol=1e-9` saved 3.3 % of the iterations of a span deck.
- A looser reltol or a longer step would fail the 1 % comparison. At ff rise_fall_max_diff_ps is
  about 5 ps, so 1 % is 0.05 ps. On the eight-stage line reltol=1e-2 moved delays by up to 0.05 ps
  for 8 to 11 % fewer iterations, and a 20 ps step moved them by 3 to 4 ps.
- Sharing a deck between the span and coarse runs would save only its operating point and netlist,
  about 2 % of the bench, because a code or coarse jump swallows the pulse in flight and each case
  needs its own warm-up. Ending the single-code runs at their last measured edge would save one or
  two cycles a run, under 1 %.

## What 15 minutes would need

A code has to hold from 450 ps ahead of its measured rising crossing until its falling edge has
left n16. At ss the falling edge takes 962 ps from the pad to n16 at code 0 and about 2,300 ps at
code 127, so a code holds for 2.0 to 3.4 ns. Even windows on a UI grid with no margin would leave
310 of the 353 cycles, and at the 4.4 s of CPU a cycle of the run above the fine sweep alone would
still take about 1,400 s at ss. With the step, the tolerances, the windows and the loads held, the bench
cannot reach 15 minutes. That needs fewer devices evaluated a point, which is the circuit, or a code
sequence that changes codes while edges are in flight, which moves the figures.

## The eight-stage line

Before the sixteen-stage line, KLU, reltol=3e-3, a `save` of the five vectors read and no tail
after the last window cut the bench at ss from 2,217 s and 1,967 s to 1,743 s, with no code's rise
or fall delay moved by more than 0.010 ps. A 20 ps step moved every delay by 3 to 4 ps, and no step
setting cut the iterations by more than 1.9 times. Windows on a UI grid moved rise and fall by up
to 0.2 ps in opposite directions, and one transient over codes 60 to 67 instead of the split at 64
moved codes 60 to 64 by up to 0.6 ps, so the code order, the windows and the two groups stayed.
