v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate latch with reset: passes d while en is high, holds it while en is low; rst_b low forces q low} -300 -360 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -250 0 0 {name=p3 lab=enb}
C {ipin.sym} -300 -310 0 0 {name=p8 lab=rst_b}
C {opin.sym} 700 -100 0 0 {name=p4 lab=q}
C {opin.sym} 700 -240 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=vss}
T {INPUT GATE} -160 -320 0 0 0.2 0.2 {}
N -300 -100 -200 -100 {lab=d}
C {lab_pin.sym} -200 -100 0 1 {name=l0 lab=d}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -100 0 0 {name=Mtin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mtip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -130 20 -130 {lab=d}
C {lab_pin.sym} -80 -130 0 0 {name=l1 lab=d}
N -80 -70 20 -70 {lab=x}
C {lab_pin.sym} -120 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=enb}
C {lab_pin.sym} -80 -100 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l5a lab=vdd}
N 20 -70 20 -40 {lab=x}
N 20 -40 100 -40 {lab=x}
N 100 -100 100 -40 {lab=x}
C {lab_pin.sym} 60 -40 0 1 {name=l5 lab=x}
T {0.5u: passes 1.25 ns data easily; 1.0u: passes the high level} -200 0 0 0 0.15 0.15 {}
T {NAND} 120 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -190 0 0 {name=Mgpa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -190 0 0 {name=Mgpb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=Mgna l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -20 0 0 {name=Mgnb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -100 120 -100 {lab=x}
N 120 -190 120 -100 {lab=x}
C {lab_pin.sym} 160 -220 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 260 -220 0 0 {name=l6a lab=vdd}
C {lab_pin.sym} 160 -190 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 260 -190 2 0 {name=l7c lab=vdd}
C {lab_pin.sym} 220 -190 0 0 {name=l7b lab=rst_b}
N 160 -160 160 -130 {lab=qb}
N 160 -145 260 -145 {lab=qb}
N 260 -145 260 -160 {lab=qb}
C {lab_pin.sym} 160 -100 2 0 {name=l8 lab=vss}
N 160 -70 160 -50 {lab=gate_mid}
C {lab_pin.sym} 160 -60 0 1 {name=l8a lab=gate_mid}
C {lab_pin.sym} 120 -20 0 0 {name=l7d lab=rst_b}
C {lab_pin.sym} 160 -20 2 0 {name=l9a lab=vss}
C {lab_pin.sym} 160 10 0 0 {name=l9b lab=vss}
N 260 -145 300 -145 {lab=qb}
N 300 -240 300 -100 {lab=qb}
N 300 -240 700 -240 {lab=qb}
T {1u: symmetric NAND, the slave drives the next divider stage} 180 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=Mfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -40 0 0 {name=Mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -160 340 -40 {lab=qb}
N 300 -100 340 -100 {lab=qb}
C {lab_pin.sym} 380 -190 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 380 -160 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} 380 -40 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 380 -10 0 0 {name=l13 lab=vss}
N 380 -130 380 -70 {lab=q}
N 380 -100 700 -100 {lab=q}
T {0.3u/0.5u: weak feedback inverter} 400 -20 0 0 0.15 0.15 {}
T {FEEDBACK GATE} 500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=Mtfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 0 0 {name=Mtfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 110 640 110 {lab=q}
C {lab_pin.sym} 540 110 0 0 {name=l14 lab=q}
N 540 170 640 170 {lab=x}
C {lab_pin.sym} 540 170 0 0 {name=l16 lab=x}
C {lab_pin.sym} 500 140 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 600 140 0 0 {name=l19 lab=en}
C {lab_pin.sym} 540 140 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 640 140 2 0 {name=l21 lab=vdd}
T {0.3u/0.5u: input gate overrides it} 580 160 0 0 0.15 0.15 {}
C {capa.sym} 20 80 0 0 {name=Cwire_x m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 20 50 0 0 {name=l22 lab=x}
C {lab_pin.sym} 20 110 0 0 {name=l23 lab=vss}
C {capa.sym} 240 80 0 0 {name=Cwire_xb m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 240 50 0 0 {name=l24 lab=qb}
C {lab_pin.sym} 240 110 0 0 {name=l25 lab=vss}
