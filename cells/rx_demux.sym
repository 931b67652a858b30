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
B 5 -62.5 -2.5 -57.5 2.5 {name=d dir=in}
T {d} -55 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ck2 dir=in}
T {ck2} -55 15 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ck4 dir=in}
T {ck4} -55 35 0 0 0.12 0.12 {}
B 5 57.5 -2.5 62.5 2.5 {name=q3 dir=out}
T {q3} 55 -5 0 1 0.12 0.12 {}
B 5 57.5 17.5 62.5 22.5 {name=q2 dir=out}
T {q2} 55 15 0 1 0.12 0.12 {}
B 5 57.5 37.5 62.5 42.5 {name=q1 dir=out}
T {q1} 55 35 0 1 0.12 0.12 {}
B 5 57.5 57.5 62.5 62.5 {name=q0 dir=out}
T {q0} 55 55 0 1 0.12 0.12 {}
B 5 57.5 77.5 62.5 82.5 {name=vdd dir=inout}
T {vdd} 55 75 0 1 0.12 0.12 {}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
T {vss} 55 95 0 1 0.12 0.12 {}
T {@symname} -40 125 0 0 0.15 0.15 {}
