# Lane: run time

The lane testbench took about 45 minutes of CPU at tt (2,650 s, of which the transient was 2,500 s: 14,300
time points and 51,000 Newton iterations at about 36 ms each). The changes below brought it to 980 to
1,190 s at tt. With the byte's loads, the VSSQ network and the neighbour pre-drivers it takes 1,250 s at
tt and 1,201 s at ss, above the ten minutes at tt and fifteen at ss that the plan accepts.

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

## Byte loads and neighbour pre-drivers

The seven other read paths (m=7 leaf cells, 302 transistors), the neighbours' pre-drivers (two
tx_predriver and two tx_slice a neighbour, 2,072 transistors for seven instead of 98) and the VSSQ
network took the lane from about 3,600 to 5,900 transistors, counted from the leaf cells. The strobe
sweep grew from 3,600 to 4,800, because each of its four codes now carries the byte's samplers and
demultiplexers.

| run | cpu_s | lane transient (s) | time points | Newton iterations | per iteration (ms) |
|---|---|---|---|---|---|
| tt, before (clean-clone CI) | 980 to 1,190 | 870 to 1,190 | 5,294 | 22,346 | 39 to 53 |
| tt, commit 20458a1 | 1,250 | 1,041 | 5,294 | 23,486 | 44 |
| ss, commit 20458a1 | 1,201 | 1,025 | 5,294 | 23,033 | 45 |

Every run is `signoff sim signoff/slice.toml lane` on the schematic beside five other workers' runs.
`cpu_s` is the user and system time of the testbench process and the ngspice runs it waits for
(`cpu_ngspice_s` is the ngspice part alone, the same to four digits). The time points are unchanged,
because the 20 ps largest step sets them, and the iterations changed little. Each iteration costs
little more for 60 % more transistors, within the spread that the shared machine gives. The code
sweeps (ZQ, Vref and the strobe at four codes) take 180 to 210 s, most of it the strobe sweep, which
now runs 9.6 ns instead of 7.8 ns so that the slowest code's edges fall inside it.

## What is left

The lane transient alone (1,041 s at tt) is well above the ten minutes that the plan accepts for the whole
testbench. The stand-in code sweeps go once the logic finds the codes on the model, which leaves the
transient. No tolerance was loosened beyond chgtol=1e-12 in this round, because each change needs its
own reference run at the defaults. Fewer devices can only come from the design (the serialiser trees of
DQ and DQS hold 1,176 transistors) or from lighter bench parts, and the neighbour pre-drivers are now
the largest bench part.
