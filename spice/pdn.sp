* Supply networks of the slice: package to the board supply and on-die decoupling

* VDDQ
* 110 decap_unit of 20 pF and 27.5 ohm: 2.2 nF with 0.25 ohm series resistance at tt, and still 2.1 nF
* at ss where the gate capacitance drops 5 %
.subckt pdn_vddq board die units=110
Rpackage board n1 50m
Lpackage n1 die 0.25n
Xdecap die 0 decap_unit m={units}
.ends pdn_vddq

* VDD
* 27 decap_unit: 540 pF with 1.0 ohm series resistance at tt, 515 pF at ss
.subckt pdn_vdd board die units=27
Rpackage board n1 100m
Lpackage n1 die 0.5n
Xdecap die 0 decap_unit m={units}
.ends pdn_vdd
