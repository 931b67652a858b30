# dqs_delay_line: insertion delay far above its target

The design target for the strobe insertion delay (receiver and line at code 0) is 250 ps at ss.
The delay bench gives 1173 ps at ss on the sixteen-stage schematic (run at commit ced11e2), where
the eight-stage line gave 725 ps. No sizing of this architecture reaches 250 ps at ss, so the
target stays unmet.

At ss an FO4 inverter takes 98 ps. The path splits as follows, by estimate from the stage loads.

| part | delay at ss |
|---|---|
| receiver and the fan-up to eight sampler clocks, the divider and the route (about 3.6 FO4) | about 350 ps |
| coarse bypass, two NAND gates | about 110 ps |
| sixteen line stages with every cell off, each driving the next stage and eight off cells | about 710 ps |

The first row alone is above the target. The clocks carry about 250 fF each, and a strobe that
leaves a receiver of a few femtofarads needs three to four stages of taper to reach it, whatever
the line between them does.

The line's share comes from the number of loaded nodes. A node's unloaded delay is set by the
inverter's own drain and the next gate, and both grow with the width that the cells need. Fewer
nodes with more cells each lose the first read-preamble pulse at ss (see the note on that pulse),
so the sixteen stages stay.

At ss code 0 now lands about 1.9 UI after the DQS crossing, so read centring works on the third or
fourth eye and the logic runs its alignment loop over 0 to 3 UI. The strobe path's supply-induced
jitter grows with its delay, so the psij figures need a new run on this line.
