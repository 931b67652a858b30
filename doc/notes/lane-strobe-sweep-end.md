# Lane: strobe sweep deck ended before the slowest code's edges

At ss the lane bench stopped in its strobe code sweep with "clk_rise has fewer than three edges". We
had read this as code 127 losing the first strobe pulse behind the channel. The sweep deck ended at
7.8 ns, however, and at ss the third clk_rise edge of code 127 comes at about 8.0 ns (about 2.0 ns of
delay after a pad edge near 6 ns). No edge was lost; the deck was too short for the slowest code.

The sweep deck now runs to the last rising launch at the DRAM plus 0.9 ns of flight, 3.0 ns of strobe
delay and 1.5 UI for the pulse to end. The bench stops if the measured flight or a code's delay passes
those allowances, naming the figure, so a short deck can no longer pass for a lost pulse.

Lost and shrunk pulses are now looked for on their own. For each code the bench takes the delay of
the last pad edge to the last clk_rise edge, which an early lost pulse cannot shift, and finds the
highest level of clk_rise one such delay after each pad edge. A pulse that stays below half VDD stops
the bench with the code, the edge and the level it reached. A pulse that crosses but stays below 90 %
of VDD is printed as shrunk, and the lowest pulse of the sweep is printed as `strobe_pulse_min_v`.

The allowance was first 2.5 ns. The sixteen-stage delay line with the byte's loads takes 2,543 ps at
ss and code 127, so the ss lane stopped on the allowance in the clean-clone run of 8103f72 before its
transient. It is now 3.0 ns.
