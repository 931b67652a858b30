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
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=in dir=in}
T {in} -35 -5 0 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=clk_rise dir=out}
T {clk_rise} 35 -25 0 1 0.15 0.15 {}
B 5 37.5 17.5 42.5 22.5 {name=clk_fall dir=out}
T {clk_fall} 35 15 0 1 0.15 0.15 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -35 -60 0 0 0.15 0.15 {}
