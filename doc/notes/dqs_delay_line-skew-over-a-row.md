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
keep alternating between odd and even nodes, and the skew of the two ends cancels every two codes.
The delay bench at ff on this order gives 4.5 ps (commit 5c7f92e).
