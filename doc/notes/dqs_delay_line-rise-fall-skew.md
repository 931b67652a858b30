# dqs_delay_line: rise-fall skew grew with the code

With the caps filled node pair by node pair (n1 and n2 first, n7 and n8 last) the difference
between the rise and fall delay went from -2 ps at code 0 to -15 ps by code 32 and back to +1 ps
at code 127 at tt. Loading the first pair slows the falling strobe path more than the rising one,
and loading the last pair does the opposite, through the edge rates that n8 hands to the output
inverters.

The units now go to n1, n2, n7 and n8 in turn for codes 1 to 64 and to n3, n4, n5 and n6 in
turn beyond, which still alternates odd and even nodes from code to code. The two effects cancel
as the code grows. With the eight sampler clocks and the strobe route as load, the clk_fall path
(three inverters) first came out 35 ps slower than the clk_rise path (two); the first rise-path
inverter was made smaller until the two matched at code 0.
