# dqs_delay_line: largest steps at ss near the 20 ps limit

At ss the delay bench gives a largest step of 19.1 ps against the specification's 20 ps and the
14 ps design target. Two effects add to the mean step of about 10 ps.

- At every row boundary the cells of the row that was filling move from the row and column
  switches in series to the next-row switch, which has half the resistance, and the full rows
  lose their parallel column paths. The step from code 15 to 16 is 18 ps and from 31 to 32 is
  15 ps at ss.
- Near code 127 each loaded node adds about 160 ps at ss, so its edge has not settled when the
  next one arrives. A cap on an even node then slows the rising strobe edge three to seven times
  more than a cap on an odd node, and the rise steps alternate between 2 and 19 ps. Their sum over
  two codes stays near 21 ps, as for the falling edge.

Neither was changed in this cut. Row and column switches several times wider than the 0.3 um
plate switch would make the path resistance nearly the same in all three cases, and the second
effect goes away only with less load per node at ss, which means more loaded nodes.
