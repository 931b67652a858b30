# Flow: multicycle hold counted in the wrong clock

A run of the flow bench (signoff sim at 060a360) stopped in global routing with GRT-0232 (routing congestion too high) after
timing repair had grown the design from 11,057 to 12,669 cells. The clock tree report showed hold
paths from the read gate's preamble samples into clk_word with a capture edge at 61.25 ns.

## Cause

`set_multicycle_path -setup` counts in periods of the capture clock, but `-hold` counts in periods
of the launch clock unless `-end` is given. The word-clock to ck800 hold of 3 moved the hold edge by
three clk_word periods (30 ns), and the ck800 to clk_word pair did the same the other way, so
repair placed hundreds of hold buffers on paths with no real hold problem. The run also used 55 %
core utilisation, which left no room for them.

## Fix

Every multicycle path now names `-end` for setup and hold, so both count in the capture clock
(four and three ck800 cycles into ck800, two and one clk_word cycles into clk_word), and the core
utilisation is back at 45 %. The next run inserted 89 hold buffers and routed.
