v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 120 80 120 {}
L 4 -80 -20 -80 120 {}
L 4 80 -20 80 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=strobe_b dir=in}
T {strobe_b} -75 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=flush_en dir=in}
T {flush_en} -75 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ck800 dir=in}
T {ck800} -75 35 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=strobe dir=out}
T {strobe} 75 -5 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
T {vdd} -75 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -75 75 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
