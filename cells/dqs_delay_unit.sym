v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 80 40 80 {}
L 4 -40 -40 -40 80 {}
L 4 40 -40 40 80 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=node dir=inout}
T {node} 5 -35 0 0 0.15 0.15 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=row dir=in}
T {row} -35 -25 0 0 0.15 0.15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=col dir=in}
T {col} -35 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=next dir=in}
T {next} -35 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=high dir=in}
T {high} -35 35 0 0 0.15 0.15 {}
B 5 37.5 57.5 42.5 62.5 {name=vdd dir=inout}
T {vdd} 10 55 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -35 -60 0 0 0.15 0.15 {}
T {@name} 45 -40 0 0 0.15 0.15 {}
