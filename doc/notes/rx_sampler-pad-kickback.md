# rx_sampler: kickback on the pad side acts as an offset

When the tail turns on, the input pair's channel charge and the falling drains pull both gates
down by several fC. On vref the charge lands on the DAC's decoupling and hardly moves it, while
the pad sees only the channel and termination impedance. In a first bench with the pad driven
through 50 ohm and no pad capacitance, inp dipped by 15 mV for about 50 ps after each clk edge,
which turned every +10 mV input into a wrong decision.

The benches now drive the pad as the channel end does: 27 ohm (the 50 ohm channel in parallel
with 60 ohm ODT) and 200 fF of pad and ESD. The dip then recovers within a few ps, but it still
acts as an offset of a few mV, and in design runs without mismatch the two signs of a 10 mV input
resolved up to 140 ps apart at ss. Dummy devices on each input clocked in antiphase made the
positive case slower and were not kept. A 27 ohm, 200 fF filter between vref and each sampler's
inn, which makes both inputs see the same kick, brought the two signs within 70 ps of each other
and the worse one from 482 ps to 469 ps in a design run. It is not built. The bench reports both
signs and takes the worse.

The samplers now sit behind rx_preamp, whose continuous-time pair keeps their kick off the pad.
The demux bench's first-edge-after-idle case checks the decision that this kick used to flip.
