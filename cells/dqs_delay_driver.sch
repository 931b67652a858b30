v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Delay line outputs: clk_rise two inverters and clk_fall three behind the last node} -300 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} 700 -300 0 0 {name=p2 lab=clk_rise}
C {opin.sym} 700 -100 0 0 {name=p3 lab=clk_fall}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p5 lab=vss}
N -300 -200 -200 -200 {lab=in}
N -200 -300 -200 -100 {lab=in}
N -200 -300 -120 -300 {lab=in}
N -200 -100 -120 -100 {lab=in}
C {lab_pin.sym} -200 -200 0 0 {name=l0 lab=in}
T {RISE} -120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -330 0 0 {name=MPR1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -270 0 0 {name=MNR1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -330 -120 -270 {lab=in}
C {lab_pin.sym} -80 -360 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -330 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 -270 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -80 -240 0 0 {name=l4 lab=vss}
N -80 -300 100 -300 {lab=r1}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=r1}
T {smaller than the fall path's first inverter, which matches the paths under the byte's load} -130 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -330 0 0 {name=MPR2 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -270 0 0 {name=MNR2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -330 100 -270 {lab=r1}
C {lab_pin.sym} 140 -360 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 140 -330 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 140 -270 2 0 {name=l8 lab=vss}
C {lab_pin.sym} 140 -240 0 0 {name=l9 lab=vss}
N 140 -300 700 -300 {lab=clk_rise}
T {10u/20u: eight samplers, a divider input and the route} 160 -360 0 0 0.15 0.15 {}
T {FALL} -120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -130 0 0 {name=MPF1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -70 0 0 {name=MNF1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -130 -120 -70 {lab=in}
C {lab_pin.sym} -80 -160 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -80 -130 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} -80 -70 2 0 {name=l12 lab=vss}
C {lab_pin.sym} -80 -40 0 0 {name=l13 lab=vss}
N -80 -100 100 -100 {lab=f1}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=f1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -130 0 0 {name=MPF2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -70 0 0 {name=MNF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -130 100 -70 {lab=f1}
C {lab_pin.sym} 140 -160 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 140 -130 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 140 -70 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 140 -40 0 0 {name=l18 lab=vss}
N 140 -100 320 -100 {lab=f2}
C {lab_pin.sym} 240 -100 0 1 {name=l19 lab=f2}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -130 0 0 {name=MPF3 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -70 0 0 {name=MNF3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -130 320 -70 {lab=f2}
C {lab_pin.sym} 360 -160 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 360 -130 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 360 -70 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 360 -40 0 0 {name=l23 lab=vss}
N 360 -100 700 -100 {lab=clk_fall}
T {as clk_rise} 380 -160 0 0 0.15 0.15 {}
