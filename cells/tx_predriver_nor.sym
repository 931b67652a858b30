v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn c=@c m=@m"
template="name=x1 wp=0.3u wn=0.3u c=1f m=1"
}
V {}
S {}
E {}
L 4 -40 -30 0 -30 {}
L 4 -40 30 0 30 {}
A 4 -60 0 36 -56 112 {}
A 4 0 0 30 270 180 {}
L 4 -60 -20 -28 -20 {}
L 4 -60 20 -28 20 {}
L 4 30 0 60 0 {}
L 4 -20 -50 -20 -30 {}
L 4 -20 30 -20 50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vddq dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=vssq dir=inout}
T {a} -25 -27 0 0 0.12 0.12 {}
T {b} -25 13 0 0 0.12 0.12 {}
T {@name} 10 -45 0 0 0.15 0.15 {}
T {@wp/@wn} -40 35 0 0 0.12 0.12 {}
