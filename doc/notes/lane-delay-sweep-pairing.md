# Lane: strobe delay paired with the wrong edge

The first delay sweep took the first clk_rise edge after a strobe edge at the pad as its delay. At
code 127 the true delay is about 1.44 ns at tt, longer than the 1.25 ns strobe period, so the sweep
read 197 ps there and 500 ps at code 0, a delay that fell with the code, and found no code for the
target.

The sweep now pairs strobe and clk_rise edges in order from the first strobe edge, checks that the
delays of consecutive edges agree within 20 ps, and stops when the delay does not rise with the code.
