# tx_slice: the instance multiplier stopped at the sub-symbols

After the redraw with leg and gate sub-symbols, the zq bench printed an ODT of 238 ohm, one slice instead
of four. ngspice 45 applies an instance's `m` to the devices directly inside the subcircuit, and to the
`m` written on the subcircuit instances directly inside it, but not further down. A leg subcircuit called
without `m`, or with parameters but no `m` of its own, kept `m=1` whatever the slice instance carried, and
one with no parameters at all stopped the run ("Mismatch: 0 formal but 1 actual params").

Every sub-symbol (legs, gates, code enables, flip-flop, transmission gates) now passes `m=@m`, `1` by
default, and its devices and inner instances take `m={m}`. The slice's own instance lines then carry
`m=1`, which ngspice multiplies like a device's, and the value reaches the devices two levels down.
A tx_slice with `m=4` against one without now draws 4.000 times the current at half VDDQ (22.549 mA
against 5.637 mA at tt, schematic), and the zq bench's ODT is back at 60 ohm.
