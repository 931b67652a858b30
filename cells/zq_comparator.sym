v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
L 4 0 -55 0 -80 {}
L 4 0 35 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=zq dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inner dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sel dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=chop dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddq dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssq dir=inout}
T {zq} -55 -45 0 0 0.12 0.12 {}
T {inner} -55 -25 0 0 0.12 0.12 {}
T {vref} -55 -5 0 0 0.12 0.12 {}
T {sel} -55 15 0 0 0.12 0.12 {}
T {chop} -55 35 0 0 0.12 0.12 {}
T {en} -55 55 0 0 0.12 0.12 {}
T {out} 35 -5 0 0 0.12 0.12 {}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} 65 -30 0 0 0.2 0.2 {}
