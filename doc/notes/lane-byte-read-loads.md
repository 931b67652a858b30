# Lane: multiplier on the rx_dq level

The seven other DQ read paths were to be one rx_dq instance with m=7 on the lane's strobe, divider
and Vref nets. ngspice 45 stops on that line with "Mismatch: 0 formal but 1 actual params": it hands
an instance's m down to every subcircuit instance inside, and the leaf cells declare no parameters,
so m works on an instance of a leaf cell and fails one level above it (see the PDN note on the
multiplier on a wrapper subcircuit).

`slice_lane` therefore places the two samplers and two demultiplexers of the seven paths as leaf cell
instances with m=7, wired as rx_dq wires them, with rx_dq's route capacitors times seven. Whatever
rx_dq gains ahead of its samplers has to be added there with m=7 as well. The strobe sweep loads each
code's rx_dqs the same way with m=8.
