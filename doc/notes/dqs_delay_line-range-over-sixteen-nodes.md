# dqs_delay_line: less range with the load spread over sixteen nodes

Spreading the same 127 cells of 8.3 fF over sixteen nodes instead of eight cut the range at ff
from 526 ps to 496 ps, below the specification's 500 ps. A heavily loaded node also slows the
input edge of the next stage, and that second-order delay shrinks when the load is spread. The
figures come from a short transient of rx_dqs at ff on the schematic, with the delay bench's DQS
source and eight samplers on each clock, at codes 0 and 127. It ran on the sixteen-stage drawing
with 2.3 um cells that commit 49cdf69 replaced.

The unit cap is now 2.4 um (9.0 fF). The same transient on commit 49cdf69 gave 535 ps of range
at ff, and the coarse group 300 ps. The largest step at ss grows with the cap, so the delay
bench's ss figure is the one to watch.
