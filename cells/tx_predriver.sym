v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 -70 90 70 90 {}
L 4 -70 -90 -70 90 {}
L 4 70 -90 70 90 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=d dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=odt dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=pu_on dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=pd_on dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=pu_code[6:0] dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=pd_code[6:0] dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=pu_g[7:0] dir=out}
B 5 87.5 17.5 92.5 22.5 {name=pd_g[7:0] dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vddq dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vssq dir=inout}
T {d} -65 -65 0 0 0.15 0.15 {}
T {odt} -65 -45 0 0 0.15 0.15 {}
T {pu_on} -65 -25 0 0 0.15 0.15 {}
T {pd_on} -65 -5 0 0 0.15 0.15 {}
T {pu_code[6:0]} -65 15 0 0 0.15 0.15 {}
T {pd_code[6:0]} -65 35 0 0 0.15 0.15 {}
T {pu_g[7:0]} 5 -25 0 0 0.15 0.15 {}
T {pd_g[7:0]} 5 15 0 0 0.15 0.15 {}
T {vddq} 5 -88 0 0 0.15 0.15 {}
T {vssq} 5 73 0 0 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} 75 -105 0 0 0.2 0.2 {}
