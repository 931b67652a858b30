# tx_slice: finger weights off by narrow-width effects

The first slice scaled every finger's transistor width and rsil length straight from the base leg. The code
sweep at tt showed the pull-down LSB finger at 2.7 % of the base instead of 2.15 % and the next three fingers
5 to 10 % weak, so single steps ranged from 0.4 % to 2.7 % and the span fell to 2.31. The cause is the
minimum-width NMOS of the LSB (0.15 um, lengthened instead of narrowed) and the narrow-width behaviour of the
0.24 to 1 um fingers, where the transistor is about half of the leg.

We corrected each finger's transistor width by the measured error (the LSB pull-down now has L = 0.3 um) and
raised the base leg by 3 % so that the pull-up step at the ff calibration code stays under 2 %. The sweep now
gives weights within 2 % of binary at tt and steps of 0.7 to 2.3 % at every corner.
