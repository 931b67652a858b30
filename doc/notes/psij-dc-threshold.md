# PSIJ dc part crossed at the wrong threshold

The first cut of the `psij` bench took each stage's crossing at half the supply of the run
(0.57 V and 0.63 V at the extremes around 1.2 V). The output stage then appeared 3 to 4 ps
faster at the high supply only because its threshold had moved, and the dc part came out at
0.82 ps/mV against 0.91 ps/mV from the TIE at 10 MHz (schematic, tt, code 0), an error of 9 %.

Sun, Lee and Hwang (Section II) take the jitter at half the nominal supply, and our TIE does the
same. The dc test now crosses every node at half the nominal supply, whatever the supply of the
run, which puts the dc part at 0.89 ps/mV.
