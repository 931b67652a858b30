v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pu_g[7:0] dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pd_g[7:0] dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=pad dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddq dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vssq dir=inout}
T {pu_g[7:0]} -55 -25 0 0 0.15 0.15 {}
T {pd_g[7:0]} -55 15 0 0 0.15 0.15 {}
T {pad} 30 -5 0 0 0.15 0.15 {}
T {vddq} 5 -58 0 0 0.15 0.15 {}
T {vssq} 5 45 0 0 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
