# delay bench: run time

The delay bench at ss (`signoff sim signoff/slice.toml delay --corner ss`, schematic) took 2,217 s
and 1,967 s of CPU in two runs before this change, and 1,743 s after it, which with the lane still sets
the wall time of the sign-off run. Other ngspice runs shared the eight cores: four during the first run, five to
eight during the second, and about one during the run after the change. Part of the 11 to 21 % cut
comes from the lighter load. By the work counts the cut is about 14 %: 3.5 % fewer time points,
5 % fewer Newton iterations a point, and less than half the matrix time.

| run (ss, schematic) | CPU | range | max step | min step | rise-fall | insertion | half-UI code |
|---|---|---|---|---|---|---|---|
| before (commit 1c32e4d) | 2,217 s, 1,967 s | 1277 | 18.74 | 2.451 | 11.05 | 725.4 | 34 |
| after | 1,743 s | 1277 | 18.74 | 2.453 | 11.04 | 725.4 | 34 |

No code's rise or fall delay moved by more than 0.010 ps. After the change, tt took 1,431 s and ff
took 1,523 s, with four to eight other ngspice runs on the machine during ff. Both print the figures
in doc/strobe.md within its rounding.

| after, schematic | range | max step | min step | rise-fall | insertion | half-UI code |
|---|---|---|---|---|---|---|
| tt | 837.4 | 11.59 | 3.03 | 8.111 | 519.4 | 51 |
| ff | 525.5 | 7.396 | 1.97 | 3.298 | 380 | 80 |

The ss column of doc/strobe.md predates this netlist. The run before this change already printed
18.74, 2.451, 11.05 and 725.4 where that column says 19.1, 2.1, 9.8 and 738.

## Where the time goes

A corner is four transients, two span runs of 10 cycles and the groups of 135 and 182 cycles,
337 strobe cycles in all. The 10 ps maximum step gives 111 points a ns and 46,848 points. Each
point needs 3.4 Newton iterations, and each iteration evaluates about 1,040 PSP devices, most of
them in the 127 cells of the line. Device load is 84 to 91 % of the transient. Factoring and solving
the matrix with Sparse 1.3 is 10 to 11 %.

## What was tried

Short decks at ss were run with the same history as the reference: WARM, then codes 0 to 3 at two
cycles each, or 124 to 127 at three.

| change | points | iterations | rise / fall shift (ps) |
|---|---|---|---|
| none (10 ps step, codes 0 to 3) | 2089 | 7167 | 0 |
| 5 ps step (codes 0 and 1) | 2939 of 14 ns | 8790 | -0.65 / -1.0 |
| 20 ps step, LTE below it | 1177 + 30 rejected | 4574 | +3.1 to +3.4 / +3.9 to +4.2 |
| 30 ps step | 892 + 86 | 3873 | +7.3 to +8.3 / +8.7 to +11.5 |
| 50 ps step | 849 + 202 | 4234 | +8.6 to +9.7 / +10.2 to +12.9 |
| 50 ps step, trtol=1 | 1818 + 708 | 8879 | +0.7 to +1.4 / +0.9 to +1.7 |
| 50 ps step, gear | 1212 + 370 | 5952 | +12.4 to +13.6 / +14.5 to +15.4 |

- The step error is in the integration, not in the crossing interpolation. Crossings taken from
  the 5 ps run thinned to 10, 20 and 40 ps moved by at most 0.09, 0.32 and 1.5 ps, while a 20 ps
  and a 50 ps step moved the delays by about 4 and 10 ps. If the error goes with the square of the
  step, the 10 ps reference is itself about 0.9 ps slow on rise and 1.3 ps on fall, so a more
  accurate run fails the 0.5 ps and 1 % comparison too (the 1 % of rise_fall_max_diff_ps is
  0.11 ps). Even with no limit on accuracy, no step setting cut the iterations by more than 1.9
  times.
- Newton tolerance: reltol=3e-3 cuts iterations a point by 6 % at codes 0 to 3 and 4.7 % at codes
  124 to 127, and the delays move by under 0.01 ps. reltol=1e-2 cuts 11 % and 7.6 %, and the
  delays move by up to 0.05 ps. Below about 3 iterations a point, no tolerance helps.
- History: each delay depends on the windows before it by 0.2 to 0.6 ps. Windows on a UI grid, so
  that every other code measures its falling edge first (3 UI instead of 4 at codes 0 to 3, 9 %
  fewer cycles over all codes), moved rise and fall by up to 0.2 ps in opposite directions. One
  transient over codes 60 to 67 instead of the split at 64 moved codes 60 to 64 by up to 0.6 ps.
  So the code order, the windows and the two groups stay as they are.
- KLU instead of Sparse gives the same delays (within 1e-8 ps) and cuts the factor and solve time
  from 10 to 11 % of the transient to 4 to 5 %.

## What changed

- KLU, reltol=3e-3, and a `save` of the five vectors that are read (788 MB of memory to 105 MB).
- No tail after the last window: a run stops at the next code change plus AHEAD, and by then the
  last measured edge has left n8 (or the check fails). Span runs are 7 cycles instead of 10.
  This cuts 12 of the 337 cycles.

## What a third of the time would need

With the step, the code sequence and the windows fixed, the floor is about 325 cycles at about
140 points and 3.2 iterations each. A bench of about 720 s at ss needs a third of that. A 20 ps step gives only
1.6 times, and it moves every delay by 3 to 4 ps. Running the two span runs, then the two groups,
side by side would cut the wall time to about 60 % with identical figures, but not the CPU.
