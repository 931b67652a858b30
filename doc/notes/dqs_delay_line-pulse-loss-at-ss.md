# dqs_delay_line: pulses lost at ss with every cap on

With 2.4 um caps (9 fF) the line gave 601 ps of range at ff, but at ss with code 127 the delay
bench found no strobe edge at all. Each loaded node then adds about 220 ps, so its time constant
is close to half the 1.25 ns strobe period and no node settles before the next edge. The pulse
lost 20 ps of width at each of the first stages and more further on, and n8 stopped switching.
The delay of a loaded node grows 2.4 times from ff to ss, because the drive falls by about 1.9
times and the MIM cap rises from its best to its worst case.

The caps are now 2.3 um (8.3 fF) and the stage PMOS 6.5 um, which keeps rise and fall of each
loaded node balanced at ss. The line passes 800 MHz at ss with every cap on, and the delay bench
gives at most 10 ps of rise-fall difference over all codes at ss. The range at ff drops to
525 ps, which meets the specification's 500 ps but not the 570 ps design target. Eight loaded
nodes cannot carry more range at 800 MHz with this spread between corners, so more range needs
more loaded nodes.
