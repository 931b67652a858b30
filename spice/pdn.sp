* Supply networks of the slice: package to the board supply and on-die decoupling

* VDDQ AND VSSQ
* 110 decap_unit of 20 pF and 27.5 ohm: 2.2 nF with 0.25 ohm series resistance at tt, and still 2.1 nF
* at ss where the gate capacitance drops 5 %. The bank sits between die VDDQ and die VSSQ, and each
* rail has its own package path, because eight DQ driving low return their current through VSSQ.
.subckt pdn_vddq board die board_vssq die_vssq units=110
Rpackage board n1 50m
Lpackage n1 die 0.25n
Rpackage_vssq board_vssq n2 50m
Lpackage_vssq n2 die_vssq 0.25n
Xdecap die die_vssq decap_unit m={units}
.ends pdn_vddq

* VDD
* 27 decap_unit: 540 pF with 1.0 ohm series resistance at tt, 515 pF at ss
.subckt pdn_vdd board die units=27
Rpackage board n1 100m
Lpackage n1 die 0.5n
Xdecap die 0 decap_unit m={units}
.ends pdn_vdd
