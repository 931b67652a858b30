v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -90 120 -90 {lab=a}
N 120 -30 120 0 {lab=b}
N 120 0 120 30 {lab=b}
N 120 0 280 0 {lab=b}
C {iopin.sym} 0 -90 0 0 {name=p1 lab=a}
C {iopin.sym} 280 0 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -60 0 0 {name=p3 lab=g}
C {ipin.sym} 0 90 0 0 {name=p4 lab=gb}
C {iopin.sym} 0 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p6 lab=vss}
N 0 -60 80 -60 {lab=g}
N 0 90 20 90 {lab=gb}
N 20 90 20 60 {lab=gb}
N 20 60 80 60 {lab=gb}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=Mn l=0.13u w=\{wn\} ng=1 m=\{m\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=Mp l=0.13u w=\{wp\} ng=1 m=\{m\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l3 lab=a}
T {transmission gate: g high or gb low opens it} 0 -200 0 0 0.2 0.2 {}
