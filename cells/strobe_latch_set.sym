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
L 4 -40 80 40 80 {}
L 4 -40 -20 -40 80 {}
L 4 40 -20 40 80 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=d dir=in}
T {d} -35 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=en dir=in}
T {en} -35 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=enb dir=in}
T {enb} -35 35 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=rst dir=in}
T {rst} -35 55 0 0 0.15 0.15 {}
B 5 37.5 -2.5 42.5 2.5 {name=q dir=out}
T {q} 35 -5 0 1 0.15 0.15 {}
B 5 37.5 17.5 42.5 22.5 {name=qb dir=out}
T {qb} 35 15 0 1 0.15 0.15 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@name} -35 -40 0 0 0.15 0.15 {}
