# Centring search stopped by a line that drops edges

At ss the first `psij` run stopped in the centring search, because at code 127 the delay line
of that time did not pass every 800 MHz DQS edge (clk_rise rose once in 6 ns), and the bench
treated a lost edge as a failed run.

A code whose line loses edges now counts as slower than any eye centre, and the search halves
the code range until both ends pass every edge, then takes secant steps. A lost edge at code 0
still stops the bench.
