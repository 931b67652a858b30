v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w ng=@ng rw=@rw rl=@rl c=@c m=@m"
template="name=x1 w=4.49u ng=1 rw=1e-6 rl=82.17e-6 c=1f m=1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=g dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=pad dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=vddq dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vssq dir=inout}
T {g} -35 -5 0 0 0.15 0.15 {}
T {pad} 15 -5 0 0 0.15 0.15 {}
T {pu leg} -20 -25 0 0 0.15 0.15 {}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {w=@w ng=@ng} -40 35 0 0 0.12 0.12 {}
T {rsil @rw x @rl} -40 45 0 0 0.12 0.12 {}
