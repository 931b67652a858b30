# rx_vref_dac: decoupling against sampler kickback

The first DAC carried 6 pF of decoupling. With all sixteen samplers of a byte on vref the sampler
bench saw vref move by 32 mV, and with the two samplers of one DQ by 4.2 mV (tt), against a
2 mV target.

The decoupling is now 13.5 pF (ten 30 um x 30 um cap_cmim, seven to VDDQ and three to VSSQ), which
gave 1.5 mV at ss with one DQ. The larger input pair that the sampler's offset later needed (see
the note on sampler offset) raised this to 3.3 mV at ss, 4.1 mV at tt and 4.9 mV at ff, so the 2 mV target is not met.
Holding 2 mV would take about 33 pF for one DQ, and several times that for eight DQ on one DAC, or a local
decoupling capacitor at every DQ. Neither is built. With about 7 kohm of ladder and tree
resistance the output settles to 1 mV within about 0.6 us after a full-scale code step.

The demux bench first put its two DQ on one vref with 6 pF. After the input pair grew, the kick of
four samplers flipped the slow (10 mV) decisions at every corner while the full-swing case read
correctly. Each DQ of that bench now has its own vref source with the DAC's 13.5 pF.

Behind rx_preamp the samplers no longer reach vref directly. The sampler bench now measures the
kick of one DQ's samplers through its preamp with eight preamps on the DAC, and the burst run
checks the larger shift that the preamps themselves cause (see the note on the vref shift at a
burst start).
