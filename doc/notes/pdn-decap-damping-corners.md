# PDN: decap damping over the corners

The first decap_unit damped its gate with 22 ohm of rsil. The bank's series resistance came out at
0.20 ohm at tt, 0.28 ohm at ss and 0.14 ohm at ff, because rsil moves with its corner and with
3100 ppm/K over 145 K. At ff the VDDQ network's peak impedance rose to 0.62 ohm, and that corner gave
the largest noise with all eight DQ on one phase (58 mV pk-pk).

The damping resistor is now 27.5 ohm of rppd (w 20u, l 1.85u), whose sheet resistance moves only
+-10 % over the corners and 170 ppm/K with temperature. The 110-unit bank stays between 0.23 and
0.27 ohm at every corner, which is the 0.25 ohm that the plan asks for.
