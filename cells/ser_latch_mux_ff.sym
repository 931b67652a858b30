v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -40 0 -30 10 {}
L 4 -30 10 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=d dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 -62.5 7.5 -57.5 12.5 {name=ci dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=cbi dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {d} -35 -25 0 0 0.12 0.12 {}
T {q} 25 -25 0 0 0.12 0.12 {}
T {ci} -25 5 0 0 0.12 0.12 {}
T {cbi} -25 25 0 0 0.12 0.12 {}
T {@name} 45 -55 0 0 0.15 0.15 {}
T {ff} -10 -10 0 0 0.15 0.15 {}
