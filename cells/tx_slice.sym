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
L 4 -60 360 60 360 {}
L 4 -60 -20 -60 360 {}
L 4 60 -20 60 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=pu_g6 dir=in}
T {pu_g6} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=pu_g5 dir=in}
T {pu_g5} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=pu_g4 dir=in}
T {pu_g4} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=pu_g3 dir=in}
T {pu_g3} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=pu_g2 dir=in}
T {pu_g2} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=pu_g1 dir=in}
T {pu_g1} -55 95 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=pu_g0 dir=in}
T {pu_g0} -55 115 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=pd_g6 dir=in}
T {pd_g6} -55 135 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=pd_g5 dir=in}
T {pd_g5} -55 155 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=pd_g4 dir=in}
T {pd_g4} -55 175 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=pd_g3 dir=in}
T {pd_g3} -55 195 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=pd_g2 dir=in}
T {pd_g2} -55 215 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=pd_g1 dir=in}
T {pd_g1} -55 235 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=pd_g0 dir=in}
T {pd_g0} -55 255 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=pad dir=inout}
T {pad} -55 275 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=vddq dir=inout}
T {vddq} -55 295 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=vssq dir=inout}
T {vssq} -55 315 0 0 0.15 0.15 {}
T {@symname} -30 -15 0 0 0.2 0.2 {}
