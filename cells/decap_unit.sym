v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=vdd dir=inout}
B 5 -42.5 7.5 -37.5 12.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
