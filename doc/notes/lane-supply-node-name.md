# Lane: a supply node named like a parameter

The first lane deck named its board supply nodes `vdd` and `vddq`, the same as the corner parameters
that the header defines. On the `slice_lane` instance line, which carries 134 ports, ngspice replaced
the node `vdd` by the text `{vdd}`, so the core supply network hung on a node of its own and every
core block saw 0 V. A wrapper with up to 80 ports kept the name, one with 100 ports or more lost it.

The bench now names its supply nodes `vdd_board` and `vddq_board`. No node of the lane bench shares
a name with a parameter.
