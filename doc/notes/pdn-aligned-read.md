# PDN: eight DQ switching on one phase

With the eight DQ reading PRBS7 at different phases, die VDDQ moves 24 mV pk-pk at every corner,
inside the 30 mV design target. When every neighbour plays DQ0's phase, the ODT current swings its
whole 0 to 90 mA range at once and repeats at the PRBS7 run lengths, which sit close to the 220 to
240 MHz resonance of 0.25 nH and 2.2 nF. Die VDDQ then moves 51 to 53 mV pk-pk at the three corners.

We keep the bank at 2.2 nF as planned and print the aligned case beside the PRBS case
(`vddq_aligned_pkpk_mv`), so the read budget's VDDQ-to-threshold term can be taken from either.
Reaching 30 mV in the aligned case needs a peak impedance near 0.3 ohm. With 0.25 nH of package that
is about 4.4 nF with 0.25 ohm, twice the planned decap.
