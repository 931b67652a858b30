# Model: package inductance from the impedance peak

The first cut of the model bench took the package inductance from the die impedance's peak
frequency and the package resistance from the peak's height, as L/(C (R + ESR)) for a parallel
resonance. At tt the VDDQ network peaks at 0.479 ohm at 229 MHz, while that formula with the
network's own 0.25 nH, 50 mohm, 2.2 nF and 0.25 ohm gives 0.379 ohm, so the resistance came out
negative and the bench stopped.

The formula holds only for a high Q. With 0.30 ohm in the loop against sqrt(L/C) of 0.34 ohm the
network's Q is about 1, and the peak sits well away from where the approximation puts it.

The bench now fits L and R to the whole die impedance from 10 MHz to 1 GHz, with the decap's C and
ESR taken from the bank alone (`kawddr/supply_fit.py`). The fit gives 0.251 nH and 50.1 mohm for
VDDQ and 0.498 nH and 99.6 mohm for VDD, within 0.4 % rms of the impedance, at tt and at ss.
