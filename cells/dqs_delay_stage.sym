v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -20 -30 20 {}
L 4 -30 -20 20 0 {}
L 4 -30 20 20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
L 4 -40 0 -30 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=out dir=out}
L 4 20 0 40 0 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=vss dir=inout}
T {@name} -25 -40 0 0 0.15 0.15 {}
