# zq bench: sweep convergence and run time

The zq bench took 695 s of CPU at tt, 582 s at ss and 525 s at ff. At tt the code sweep took 261 s, the
pull-down search 128 s, the driver 53 s and the ODT transient 253 s. It now takes 121 s, 119 s and 108 s, and
every printed figure is the same.

Cause. The two sweeps were 64 `alter` and `op` steps each. An `op` in the control section starts again from
junction initialisation and not from the previous code's solution. Newton failed from there, so each of the
130 operating points went into dynamic gmin stepping, about 440 iterations (4 s at about 10 ms an iteration
for the PSP devices). The driver deck ran three such `op`, and the first was only there to read VDDQ. The ODT
transient (6,559 points at its 1 ps step, six pre-driver and slice pairs) took 253 s, more than the budget on
its own.

Fix, in benches/zq.py only. The circuits and the 1 kOhm code source resistance are unchanged.

- Each sweep is now one `.dc` of a single source vcode from 0 to 63. Behavioural sources derive the six bits
  ahead of the 1 kOhm resistors: bit K = VDDQ x (floor(n / 2^K) - 2 floor(n / 2^(K+1))), with
  n = floor(v(code) + 0.5). This is exactly 0 or VDDQ at each integer code. The bench reads back the code and
  the six bit voltages at every point and stops if any of them is wrong. Each point starts from the previous
  solution and needs about 37 iterations. A point that does not converge from there falls back to the full
  operating-point search (once at ss).
- At the default reltol (1e-3), Newton stopped a continued point up to 28 uV short of the fresh `op`. This
  happened to vinner at codes 4, 12 and so on up to 60 at tt. The old values matched a reltol=1e-7 run to the
  printed six digits, so the `.dc` decks set reltol=1e-4. The sweep values now equal the old ones at tt and
  ss. At ff, 11 of 256 differ by one to three units in the sixth digit (at most 3e-8 A, 0.002 ohm or 1 uV).
- The driver deck is a two-point `.dc` of d, high and then low. At tt ipad_low is -0.0148372 A against
  -0.0148374 A before. The old value came from source stepping, and a reltol=1e-7 run gives the new one.
  pulldown_ohm is 40.44 either way.
- The ODT deck's four odt slices and two idle slices share every node within each group. Each group is now
  one pre-driver and slice pair with m=4 or m=2, as in benches/pdn.py. The time points are the same (6,559)
  and the eight window currents are the same to all seven printed digits, at every corner.

| corner | CPU before (s) | CPU after (s) | figures before = after |
|---|---|---|---|
| tt | 695 | 121 | span 2.355, lsb 1.316, codes 30 / 29, 40.24 / 40.44 ohm, ODT 60.36 ohm, 0.0002314 %, 0.0006414 uA |
| ss | 582 | 119 | span 2.348, lsb 0.9332, codes 61 / 62, 39.93 / 39.83 ohm, ODT 59.9 ohm, 0.0003573 %, 0.002748 uA |
| ff | 525 | 108 | span 2.356, lsb 1.911, codes 6 / 10, 40.36 / 40.19 ohm, ODT 60.54 ohm, 9.609e-05 %, 0.0002017 uA |

All are user CPU of `signoff sim signoff/slice.toml zq --corner X` (schematic), with one ngspice at a time.
slice_sweep.txt is byte-identical to the old one at all three corners. At tt the new run splits into the
code sweep (32 s), the pull-down search (15 s), the driver (15 s) and ODT (58 s).
