v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -100 40 -100 {lab=a}
N 40 -100 80 -100 {lab=a}
N 40 -100 40 10 {lab=a}
N 40 10 80 10 {lab=a}
N 0 100 80 100 {lab=b}
N 120 -70 120 -40 {lab=y}
N 220 -70 220 -40 {lab=y}
N 120 -40 220 -40 {lab=y}
N 220 -40 320 -40 {lab=y}
N 120 -40 120 -20 {lab=y}
N 120 40 120 70 {lab=m}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=a}
C {ipin.sym} 0 100 0 0 {name=p2 lab=b}
C {opin.sym} 320 -40 0 0 {name=p3 lab=y}
C {iopin.sym} 0 200 0 0 {name=p4 lab=vddq}
C {iopin.sym} 0 240 0 0 {name=p5 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=Mpa l=0.13u w=\{wp\} ng=1 m=\{m\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vddq}
C {lab_pin.sym} 120 -100 0 1 {name=l2 lab=vddq}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mpb l=0.13u w=\{wp\} ng=1 m=\{m\} model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l3 lab=b}
C {lab_pin.sym} 220 -130 0 1 {name=l4 lab=vddq}
C {lab_pin.sym} 220 -100 0 1 {name=l5 lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 10 0 0 {name=Mna l=0.13u w=\{wn\} ng=1 m=\{m\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l6 lab=vssq}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Mnb l=0.13u w=\{wn\} ng=1 m=\{m\} model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l7 lab=vssq}
C {lab_pin.sym} 120 100 0 1 {name=l8 lab=vssq}
C {capa.sym} 280 30 0 0 {name=Cwire m=\{m\} value=\{c\}}
C {lab_pin.sym} 280 0 0 1 {name=l9 lab=y}
C {lab_pin.sym} 280 60 0 1 {name=l10 lab=vssq}
T {a is the input nearest the output} 0 -200 0 0 0.2 0.2 {}
T {estimated wire load} 300 20 0 0 0.15 0.15 {}
