v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w m=@m"
template="name=x1 w=0.3u m=1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 -50 50 50 50 {}
L 4 -50 -50 -50 50 {}
L 4 50 -50 50 50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 -70 30 -50 30 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=pu_on dir=in}
B 5 -72.5 -12.5 -67.5 -7.5 {name=pu_code dir=in}
B 5 -72.5 7.5 -67.5 12.5 {name=pd_on dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=pd_code dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=puen dir=out}
B 5 67.5 17.5 72.5 22.5 {name=pdenb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vddq dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vssq dir=inout}
T {pu_on} -45 -35 0 0 0.12 0.12 {}
T {pu_code} -45 -15 0 0 0.12 0.12 {}
T {pd_on} -45 5 0 0 0.12 0.12 {}
T {pd_code} -45 25 0 0 0.12 0.12 {}
T {puen} 15 -25 0 0 0.12 0.12 {}
T {pdenb} 10 15 0 0 0.12 0.12 {}
T {@name} 55 -65 0 0 0.15 0.15 {}
T {enable} -20 -48 0 0 0.12 0.12 {}
