# Lane: run time

The lane testbench took about 45 minutes of CPU at tt (2,650 s, of which the transient was 2,500 s: 14,300
time points and 51,000 Newton iterations at about 36 ms each). It now takes 980 to 1,190 s at tt (1,183, 1,178 and 980 s in three clean-clone CI runs), of
which the lane transient is 870 to 1,190 s by ngspice's analysis time and the stand-in code sweeps about 130 s. That is still not
a run of a few minutes, and it is above the plan's ten minutes at tt.

## Cause

Device evaluation of the PSP transistors is most of every Newton iteration, and the transient needs about
22,000 iterations for its 104 ns. Three things made it worse than it has to be.

- The read phase ran at 150 to 230 points a ns because the channel's 51 lumped RLGC sections rang far above
  their fitted band (see the note on the channel's T-line delay).
- The six pre-driver and slice pairs of each launch path were six instances, although they share every
  input within two groups.
- The neighbour DQ gate sources were PWL voltage sources. Each corner is a breakpoint, after which ngspice
  restarts with a short step, and there are corners in every UI.

## Fix

- The channel carries its bulk delay in lossless T lines between fewer loss sections.
- tx_dq holds one pre-driver and slice pair with m=4 (the slices that terminate on read) and one with m=2.
  The tx_dq testbench at tt printed the same eye, energy and latency to four digits as with six pairs.
- The neighbour gate sources are pwl functions of time in behavioural sources, which set no breakpoints.
  On a deck of the seven neighbours alone (60 ns at tt) this took 3,722 time points against 4,482 with PWL
  voltage sources. A sum of tanh steps took 3,008 points but 3.5 times the CPU, because each of its
  fourteen sources evaluates about 190 terms at every iteration.
- The lane transient runs with chgtol=1e-12 and the KLU solver. The strobe code sweep runs with KLU and a
  20 ps largest step.

## Runs

Every run is `signoff sim signoff/slice.toml lane --corner tt` on the schematic, with codes 30, 30, 28 and
66 and 0 bit errors of 64 written and 63 read. CPU time is the bench's own `cpu_s`. The machine ran
other simulations beside each run, so the same deck varies by about 20 % in CPU time (39 to 46 ms an
iteration).

| run | CPU (s) | eye height (mV) | eye width (UI) | energy (pJ/bit) |
|---|---|---|---|---|
| all changes but KLU, chgtol at its default (reference) | 2,086 | 383.8 | 0.8333 | 1.688 |
| all changes but KLU | 1,713 | 384.3 | 0.8309 | 1.688 |
| all changes, sweep at a 10 ps step | 1,049 | 384.3 | 0.8309 | 1.688 |
| all changes | 1,169 | 384.3 | 0.8309 | 1.688 |
| all changes, lane transient at a 40 ps largest step | 1,164 | 371.0 | 0.7776 | 1.688 |

- chgtol=1e-12 moves the eye height by +0.13 %, the width by −0.29 % and the energy by less than 0.1 %
  against the reference at the default, inside the 1 % that the plan allows for a loosened tolerance.
- KLU gives the same figures to four digits as Sparse 1.3 and the same 22,346 iterations, at about three
  quarters of the time an iteration (45 against 62 ms on an 8 ns deck, both run side by side). It prints
  three singular-matrix warnings that Sparse 1.3 does not, with no effect on the figures.
- The sweep at a 20 ps step found the same delay code (66) as at 10 ps, in 99 s instead of 140 s.
- A 40 ps largest step moved the eye by 3.5 % in height and 6.4 % in width for 6 % fewer time points,
  so it is not used.
- A 15 ns write-phase profile showed 52 points a ns, near the 50 a ns that the 20 ps step allows, and
  reltol=2e-3 left the time points unchanged.

## What is left

The lane transient now takes 5,294 time points (51 a ns) and 22,346 Newton iterations. Fewer devices can
only come from the design, and the serialiser trees hold 1,176 of the lane's transistors. The stand-in
code sweeps (zq, Vref and strobe, about 130 s) go once the logic finds the codes on the model.
