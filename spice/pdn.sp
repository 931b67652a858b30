* Supply networks of the slice: package to the board supply and on-die decoupling

* VDDQ
* 100 decap_unit of 20 pF and 22 ohm: 2.0 nF with 0.22 ohm series resistance, Q about 1.3 at 225 MHz
.subckt pdn_vddq board die units=100
Rpackage board n1 50m
Lpackage n1 die 0.25n
Xdecap die 0 decap_unit m={units}
.ends pdn_vddq

* VDD
* 25 decap_unit: 500 pF with 0.88 ohm series resistance, Q about 1 at 320 MHz
.subckt pdn_vdd board die units=25
Rpackage board n1 100m
Lpackage n1 die 0.5n
Xdecap die 0 decap_unit m={units}
.ends pdn_vdd
