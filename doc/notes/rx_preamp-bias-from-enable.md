# rx_preamp: bias reference drawn from the enable line

The first preamp took its bias reference (40 uA through 18 kohm) straight from the en input. In
the sampler bench the eight preamps share one enable source of 1 kohm, whose level fell by
0.3 V, and the reference current and gain fell with it. The resolve time at ss rose from 384 ps
to 461 ps.

The reference resistor is now fed from vdd through a 4 um PMOS switch, driven by a local
inverter from en, and an NMOS pulls the bias node to vss while en is low. The enable input sees
only two small gates, and the preamp still draws no current outside reads.
