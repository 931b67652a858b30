# dqs_delay_line: rise-fall skew built up over a whole row

The first sixteen-stage drawing filled each row into two adjacent nodes: row 0 into n1 and n2,
row 1 into n15 and n16, and so on towards the middle. The delay bench at ss (commit ced11e2) gave
16.6 ps of rise-fall difference against the 15 ps limit. Fall was 7 ps later than rise at code 0,
the difference grew over row 0 to 16.6 ps at code 16, and row 1 took it back to about 8 ps.

Odd and even nodes slow opposite edges, but a cap near the start of the line and one near its end
do not slow them by the same amount, and the two ends differ in sign. With a row on two adjacent
nodes, the skew of one end builds up over sixteen codes before the next row starts to cancel it.

Each row now puts its even columns on an odd node near one end and its odd columns on an even node
near the other end (row 0 on n1 and n16, row 1 on n15 and n2, down to row 7 on n9 and n8). Codes
keep alternating between odd and even nodes. The delay bench at ff on this order gives 4.5 ps
(commit 5c7f92e), but at ss on the same commit the skew now grows the other way over
row 0, from -7.2 ps at code 0 to +15.2 ps at code 17. A cap on n16, the node that feeds the output
drivers, moves clk_rise and clk_fall apart far more than a cap on n1 or n2, so the two ends do not
cancel.

The next step is to spread the cells of the last two nodes over all rows, so that no row builds up
their skew, and to trim the 7 ps that clk_fall trails clk_rise at code 0 in the output drivers, so
that what remains is centred on zero. Neither has been run yet.
