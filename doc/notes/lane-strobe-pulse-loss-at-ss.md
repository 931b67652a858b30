# Lane: first strobe pulse lost at ss and code 127 with the byte's loads

With the samplers and demultiplexers of all eight DQ on `clk_rise`, `clk_fall` and the divider
outputs (m=8 on each code of the strobe sweep), the lane's strobe sweep at ss loses the first clk_rise
pulse after the read preamble at code 127. clk_rise reaches 0.075 V of 1.14 V one steady delay
(2,007 ps) after the first pad edge, and the two later pulses reach 1.154 V. Codes 0, 42 and 85 keep
all three pulses (lowest 1.151 V). At tt every code keeps its pulses at 1.2 V.

| code | delay at ss, byte loads (ps) | delay at tt, byte loads (ps) |
|---|---|---|
| 0 | 773 | 558 |
| 42 | 1,169 | 812 |
| 85 | 1,600 | 1,095 |
| 127 | 2,007 | 1,398 |

From the strobe sweep of `signoff sim signoff/slice.toml lane` on the schematic, at tt on commit 6843deb and
at ss on commits 0221fdc and 20458a1. Before the byte's loads, code 0 gave about 725 ps at ss and 520 ps at
tt, so the loads add about 48 ps and 38 ps.

The loss comes with the byte's load on the strobe path's outputs, whose buffers were sized for one
DQ's samplers, at the code where every loaded node of the delay line is slowest. Only the first pulse,
which follows the static preamble, is lost. We have not traced where inside rx_dqs the pulse dies. The
fix belongs to the strobe path: clock buffers sized for the byte's load, checked with the byte's load
in the delay bench for every code at ss.

The sweep now counts lost and shrunk pulses (`strobe_lost_pulses`, `strobe_shrunk_pulses`, both held
at zero by their own rows) and prints each one with its code, edge and level, instead of stopping.
The delay code is interpolated from each code's steady delay, at the last pad edge, so the lane still
runs at a code that keeps its pulses.
