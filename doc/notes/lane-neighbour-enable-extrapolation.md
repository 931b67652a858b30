# Lane: neighbour enables ran away outside their ramp

The first lane runs with the neighbours' pre-drivers (commits 6843deb and 0221fdc) gave the enables
of every neighbour as pwl functions of time with two points, one edge either side of the
turnaround. ngspice extends a pwl function's first and last segments instead of holding the end
values, so the write enable stood at about 1.5 kV at time 0 and fell through zero to large negative
values after the turnaround, through 1 kOhm into the pre-driver gates. The pdn testbench's write burst,
where the turnaround defaults to 1 s, showed it plainly: its operating point failed with the enable at
2.9e10 V.

Each enable now starts and ends on a flat segment, and so does each neighbour pattern, whose last
segment was an edge. Tests check both. The figures of those two runs are withdrawn, and the lane was
run again on the corrected deck.
