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
L 4 -60 120 60 120 {}
L 4 -60 -40 -60 120 {}
L 4 60 -40 60 120 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=code5 dir=in}
T {code5} -55 -5 0 0 0.12 0.12 {}
B 5 -62.5 17.5 -57.5 22.5 {name=code4 dir=in}
T {code4} -55 15 0 0 0.12 0.12 {}
B 5 -62.5 37.5 -57.5 42.5 {name=code3 dir=in}
T {code3} -55 35 0 0 0.12 0.12 {}
B 5 -62.5 57.5 -57.5 62.5 {name=code2 dir=in}
T {code2} -55 55 0 0 0.12 0.12 {}
B 5 -62.5 77.5 -57.5 82.5 {name=code1 dir=in}
T {code1} -55 75 0 0 0.12 0.12 {}
B 5 -62.5 97.5 -57.5 102.5 {name=code0 dir=in}
T {code0} -55 95 0 0 0.12 0.12 {}
B 5 57.5 37.5 62.5 42.5 {name=vref dir=out}
T {vref} 55 35 0 1 0.12 0.12 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vddq dir=inout}
T {vddq} 5 -35 0 0 0.12 0.12 {}
B 5 -2.5 117.5 2.5 122.5 {name=vssq dir=inout}
T {vssq} 5 105 0 0 0.12 0.12 {}
T {@symname} -20 -30 0 0 0.12 0.12 {}
T {@name} 5 -55 0 0 0.15 0.15 {}
