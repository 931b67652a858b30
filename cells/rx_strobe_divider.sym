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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=clk_rise dir=in}
T {clk_rise} -55 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=clk_fall dir=in}
T {clk_fall} -55 15 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=rst dir=in}
T {rst} -55 35 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=ck2_rise dir=out}
T {ck2_rise} 55 -5 0 1 0.12 0.12 {}
B 5 57.5 17.5 62.5 22.5 {name=ck4_rise dir=out}
T {ck4_rise} 55 15 0 1 0.12 0.12 {}
B 5 57.5 37.5 62.5 42.5 {name=ck2_fall dir=out}
T {ck2_fall} 55 35 0 1 0.12 0.12 {}
B 5 57.5 57.5 62.5 62.5 {name=ck4_fall dir=out}
T {ck4_fall} 55 55 0 1 0.12 0.12 {}
B 5 57.5 77.5 62.5 82.5 {name=vdd dir=inout}
T {vdd} 55 75 0 1 0.12 0.12 {}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {vss} 55 95 0 1 0.12 0.12 {}
T {@symname} -40 125 0 0 0.15 0.15 {}
