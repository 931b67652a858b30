v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 0 40 0 {lab=a}
N 40 0 40 -50 {lab=a}
N 40 -50 80 -50 {lab=a}
N 40 0 40 50 {lab=a}
N 40 50 80 50 {lab=a}
N 120 -20 120 0 {lab=y}
N 120 0 120 20 {lab=y}
N 120 0 220 0 {lab=y}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {opin.sym} 220 0 0 0 {name=p2 lab=y}
C {iopin.sym} 0 150 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 190 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=Mp l=0.13u w=\{wp\} ng=1 m=\{m\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=Mn l=0.13u w=\{wn\} ng=1 m=\{m\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 80 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 50 0 1 {name=l4 lab=vss}
