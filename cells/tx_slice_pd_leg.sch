v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -100 0 -20 0 {lab=g}
N 20 -30 20 -50 {lab=n}
N 20 -50 20 -70 {lab=n}
C {lab_pin.sym} 20 -50 0 0 {name=l5 lab=n}
N 20 -130 20 -160 {lab=pad}
N 20 -160 160 -160 {lab=pad}
C {ipin.sym} -100 0 0 0 {name=p1 lab=g}
C {iopin.sym} 160 -160 0 0 {name=p2 lab=pad}
C {iopin.sym} -100 -240 0 0 {name=p3 lab=vddq}
C {iopin.sym} -100 100 0 0 {name=p4 lab=vssq}
C {sg13g2_pr/rsil.sym} 20 -100 0 0 {name=R1 w=\{rw\} l=\{rl\} model=rsil body=vssq spiceprefix=X b=0 m=\{m\}}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=\{l\} w=\{w\} ng=\{ng\} m=\{m\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vssq}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vssq}
C {capa.sym} 100 -100 0 0 {name=Cwire m=\{m\} value=\{c\}}
C {lab_pin.sym} 100 -130 0 1 {name=l3 lab=n}
C {lab_pin.sym} 100 -70 0 1 {name=l4 lab=vssq}
T {rsil at the pad, transistor at the ground; about half of the leg in each at tt} -100 -300 0 0 0.2 0.2 {}
T {estimated wire load} 120 -110 0 0 0.15 0.15 {}
