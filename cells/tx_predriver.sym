v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 660 60 660 {}
L 4 -60 -20 -60 660 {}
L 4 60 -20 60 660 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
T {d} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=odt dir=in}
T {odt} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=pu_on dir=in}
T {pu_on} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=pd_on dir=in}
T {pd_on} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=pu_code5 dir=in}
T {pu_code5} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=pu_code4 dir=in}
T {pu_code4} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=pu_code3 dir=in}
T {pu_code3} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=pu_code2 dir=in}
T {pu_code2} -55 135 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=pu_code1 dir=in}
T {pu_code1} -55 155 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=pu_code0 dir=in}
T {pu_code0} -55 175 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=pd_code5 dir=in}
T {pd_code5} -55 195 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=pd_code4 dir=in}
T {pd_code4} -55 215 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=pd_code3 dir=in}
T {pd_code3} -55 235 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=pd_code2 dir=in}
T {pd_code2} -55 255 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=pd_code1 dir=in}
T {pd_code1} -55 275 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=pd_code0 dir=in}
T {pd_code0} -55 295 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=pu_g6 dir=out}
T {pu_g6} -55 315 0 0 0.15 0.15 {}
B 5 -62.5 337.5 -57.5 342.5 {name=pu_g5 dir=out}
T {pu_g5} -55 335 0 0 0.15 0.15 {}
B 5 -62.5 357.5 -57.5 362.5 {name=pu_g4 dir=out}
T {pu_g4} -55 355 0 0 0.15 0.15 {}
B 5 -62.5 377.5 -57.5 382.5 {name=pu_g3 dir=out}
T {pu_g3} -55 375 0 0 0.15 0.15 {}
B 5 -62.5 397.5 -57.5 402.5 {name=pu_g2 dir=out}
T {pu_g2} -55 395 0 0 0.15 0.15 {}
B 5 -62.5 417.5 -57.5 422.5 {name=pu_g1 dir=out}
T {pu_g1} -55 415 0 0 0.15 0.15 {}
B 5 -62.5 437.5 -57.5 442.5 {name=pu_g0 dir=out}
T {pu_g0} -55 435 0 0 0.15 0.15 {}
B 5 -62.5 457.5 -57.5 462.5 {name=pd_g6 dir=out}
T {pd_g6} -55 455 0 0 0.15 0.15 {}
B 5 -62.5 477.5 -57.5 482.5 {name=pd_g5 dir=out}
T {pd_g5} -55 475 0 0 0.15 0.15 {}
B 5 -62.5 497.5 -57.5 502.5 {name=pd_g4 dir=out}
T {pd_g4} -55 495 0 0 0.15 0.15 {}
B 5 -62.5 517.5 -57.5 522.5 {name=pd_g3 dir=out}
T {pd_g3} -55 515 0 0 0.15 0.15 {}
B 5 -62.5 537.5 -57.5 542.5 {name=pd_g2 dir=out}
T {pd_g2} -55 535 0 0 0.15 0.15 {}
B 5 -62.5 557.5 -57.5 562.5 {name=pd_g1 dir=out}
T {pd_g1} -55 555 0 0 0.15 0.15 {}
B 5 -62.5 577.5 -57.5 582.5 {name=pd_g0 dir=out}
T {pd_g0} -55 575 0 0 0.15 0.15 {}
B 5 -62.5 597.5 -57.5 602.5 {name=vddq dir=inout}
T {vddq} -55 595 0 0 0.15 0.15 {}
B 5 -62.5 617.5 -57.5 622.5 {name=vssq dir=inout}
T {vssq} -55 615 0 0 0.15 0.15 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
