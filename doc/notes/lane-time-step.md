# Lane: time step set by source corners

The first lane decks drove the bench clocks with PULSE sources. A profile of 6 ns of the whole lane
showed 84 time points a nanosecond, and most of the short steps sat within 40 ps of a UI boundary:
every PWL or PULSE corner is a breakpoint, after which ngspice restarts from a tenth of its last step.
With each UI holding the corners of the DQ clocks, the DQS clocks and the neighbour gate sources,
the step never grew.

The bench clocks and the DRAM drive nodes are now tanh edges of 40 ps (10 to 90 %) in behavioural
testbench sources, which have no corners, and the lane runs with trapezoidal integration. This
brought the same 6 ns to 55 points a nanosecond. Without the seven neighbour loads it was 26 points a
nanosecond, so the PWL gate sources inside `neighbour_dq` now set most of the remaining cost.
