v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn c=@c m=@m"
template="name=x1 wp=0.6u wn=0.3u c=1f m=1"
}
V {}
S {}
E {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 20 0 {}
L 4 -30 25 20 0 {}
A 4 25 0 5 0 360 {}
L 4 -60 0 -30 0 {}
L 4 30 0 60 0 {}
L 4 -10 -50 -10 -15 {}
L 4 -10 15 -10 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
B 5 -12.5 -52.5 -7.5 -47.5 {name=vddq dir=inout}
B 5 -12.5 47.5 -7.5 52.5 {name=vssq dir=inout}
T {@name} 10 -45 0 0 0.15 0.15 {}
T {@wp/@wn} -40 35 0 0 0.12 0.12 {}
