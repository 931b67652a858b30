v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp m=@m"
template="name=x1 wn=0.5u wp=1u m=1"
}
V {}
S {}
E {}
L 4 -20 -10 20 10 {}
L 4 -20 10 20 -10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=g dir=in}
B 5 -2.5 -32.5 2.5 -27.5 {name=gb dir=in}
B 5 -22.5 -32.5 -17.5 -27.5 {name=vdd dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=vss dir=inout}
T {g} 5 15 0 0 0.12 0.12 {}
T {gb} 5 -25 0 0 0.12 0.12 {}
T {@name} 15 -35 0 0 0.15 0.15 {}
