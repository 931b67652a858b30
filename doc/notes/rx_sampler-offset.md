# rx_sampler: offset set by the latch, not the input pair

The first sizing (input pair 10 um / 0.2 um on a 16 um tail, latch NMOS 4 um / 0.13 um) resolved a
10 mV input in about 420 ps at ss without mismatch, but three of the first eight mismatch samples
of the sampler bench decided wrongly. A slow-ramp offset run over 20 seeds at ss gave 10.7 mV
sigma, against 3.9 mV expected from the input pair's area alone.

Shifting one device's threshold by 5 mV moved the offset by 4.9 mV for the input device and by
2.9 mV for a latch NMOS. The strong tail pulled the pair's drains to ground within about 50 ps,
so the pair spent little time in saturation and the integration gain before regeneration was
below 2. Offset from the latch NMOS (7.6 mV sigma for the pair) therefore reached the input
almost undivided. Making the input pair four times larger alone did not change the sigma.

The cell now uses a 6 um tail, a 28 um / 0.2 um input pair and 8 um / 0.25 um latch NMOS. The
same offset run gives 4.1 mV sigma (largest of 20 seeds 9.2 mV), and the 10 mV resolve time at
ss without mismatch rises from about 420 ps to 472 ps. The 3 mV target would need still larger
devices and a further loss of speed, which the 500 ps row does not leave room for.

The offset is now set by rx_preamp (gain about 4) ahead of a smaller sampler, as the plan's
revision asks. Its figures are in the read path document.
