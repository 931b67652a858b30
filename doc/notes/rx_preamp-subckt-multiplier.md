# rx_preamp: inner multiplier replaced by a grouped instance

The first preamp drew its tail from eight parallel copies of the bias device (m=8). Once the
sampler bench placed the byte's other seven preamps as one instance with m=7, every preamp in the
deck, the ungrouped one under test included, drew about a fifth of its current and gained almost
nothing. ngspice 45 does not multiply a device's own m by the instance multiplier. It replaces it
in the shared subcircuit, so the tail became a single device.

The tail is now one 80 um device in eight fingers (m=1), eight times the 10 um bias device, and a
single preamp and one of an m=7 group draw the same 353 uA at ss. Leaf cells keep m=1 on every
device that a grouped instance could reach.
