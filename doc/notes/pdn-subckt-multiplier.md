# PDN: multiplier on a wrapper subcircuit

The first PDN testbench put `m=4` on a wrapper subcircuit that holds a tx_predriver and a tx_slice.
ngspice 45 stopped with "Mismatch: 0 formal but 1 actual params", because it hands an instance's
`m` down to every subcircuit instance inside and refuses one that declares no parameters. The
leaf cells have none, while the kit's device subcircuits do, so `m` works one level above the
devices and fails two levels above them.

The multiplier now sits on the tx_predriver and tx_slice instances themselves. The same rule holds
for the decap bank (`decap_unit m=100` directly) and the neighbour loads (`tx_slice m=6`).
