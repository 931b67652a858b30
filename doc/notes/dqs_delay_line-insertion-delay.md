# dqs_delay_line: insertion delay far above its target

The design target for the strobe insertion delay (receiver and line at code 0) is 250 ps at ss.
The schematic gives about 740 ps at ss and 530 ps at tt. An unloaded inverter with a fanout of
one takes 25 ps at tt in SG13G2 lv devices, and the path holds the receiver (about 85 ps at tt),
eight line stages that each carry the off load of 16 cells (about 35 ps each at tt) and two or
three output inverters that drive eight sampler clocks of 16 um tail devices plus the strobe
route, about 400 fF (about 160 ps at tt).

No sizing of this architecture reaches 250 ps at ss, so the target stays unmet. Design-review
case DR1 assumed at most 250 ps at code 0. At ss code 0 now lands more than one UI after the DQS
edge, so the bit alignment that read centring chooses there depends on this delay.
