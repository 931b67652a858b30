v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 80 60 80 {}
L 4 -60 -40 -60 80 {}
L 4 60 -40 60 80 {}
L 4 -20 -10 -20 50 {}
L 4 -20 -10 25 20 {}
L 4 -20 50 25 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=inp dir=in}
T {inp} -55 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
T {inn} -55 15 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=en dir=in}
T {en} -55 55 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=outp dir=out}
T {outp} 55 -5 0 1 0.12 0.12 {}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=out}
T {outn} 55 15 0 1 0.12 0.12 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
T {vdd} 5 -35 0 0 0.12 0.12 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 65 0 0 0.12 0.12 {}
T {@symname} -55 -35 0 0 0.12 0.12 {}
T {@name} 5 -55 0 0 0.15 0.15 {}
