# rx_preamp: input pair offset at short length

The first preamp pair (60 um / 0.2 um) gave 2.1 mV offset sigma over the 20 ss mismatch seeds,
where 3.9 mV um over 12 um2 predicts 1.6 mV. At the same length a 160 um pair still gave 1.9 mV,
while 32 um / 0.5 um (16 um2) gave 1.1 mV and 64 um / 0.5 um 0.8 mV. The kit's mismatch at 0.2 um
is therefore well above its area law.

The pair is now 64 um / 0.4 um (26 um2), which gives 0.9 mV sigma and 2.0 mV at worst over the
same seeds with a gain of 3.8 at ss. Longer devices lower the gain for the same headroom and add
input capacitance on the pad and on vref, so 0.4 um was kept.
