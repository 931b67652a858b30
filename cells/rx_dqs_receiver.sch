v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=dqs_t}
C {ipin.sym} -600 30 0 0 {name=p1 lab=dqs_c}
C {ipin.sym} -600 60 0 0 {name=p2 lab=en}
C {opin.sym} -400 90 0 0 {name=p3 lab=out}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 150 0 0 {name=p5 lab=vss}
T {NMOS pair into a symmetric mirror load, push-pull node a, one inverter to out} -600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 300 2 0 {name=l2 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l4 lab=vss}
T {W 4u tail, gate on en: about 0.5 mA at tt, off and no current when en is low} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l5 lab=d1}
C {lab_pin.sym} -320 200 2 0 {name=l6 lab=dqs_c}
C {lab_pin.sym} -280 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -280 200 0 0 {name=l8 lab=vss}
T {W 4u: 0.3 V drive at the POD crossing resolves in 80 ps} -240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 280 200 2 0 {name=l10 lab=dqs_t}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {W 4u: matched to M2} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -320 0 2 0 {name=l14 lab=d1}
C {lab_pin.sym} -280 30 0 0 {name=l15 lab=d1}
C {lab_pin.sym} -280 0 0 0 {name=l16 lab=vdd}
T {W 2u diode: low swing on d1 keeps the pole high} -240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 0 2 0 {name=l18 lab=d2}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=d2}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=vdd}
T {W 2u diode: matched to M4} 360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 400 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -620 400 2 0 {name=l22 lab=d1}
C {lab_pin.sym} -580 430 0 0 {name=l23 lab=a}
C {lab_pin.sym} -580 400 0 0 {name=l24 lab=vdd}
T {W 4u: mirror gain 2 pulls a up on a falling input} -540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 2 0 {name=l26 lab=d2}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=x}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {W 4u: mirror gain 2 into the NMOS mirror} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=x}
C {lab_pin.sym} 580 200 2 0 {name=l30 lab=x}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
T {W 2u diode} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l33 lab=a}
C {lab_pin.sym} -20 550 2 0 {name=l34 lab=x}
C {lab_pin.sym} 20 580 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 550 0 0 {name=l36 lab=vss}
T {W 3u: gain 1.5 equalises the fall of a with its rise (DCD)} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -620 600 2 0 {name=l38 lab=en}
C {lab_pin.sym} -580 630 0 0 {name=l39 lab=a}
C {lab_pin.sym} -580 600 0 0 {name=l40 lab=vdd}
T {W 0.5u: holds a high and out low while en is low} -540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 280 700 2 0 {name=l42 lab=a}
C {lab_pin.sym} 320 730 0 0 {name=l43 lab=out}
C {lab_pin.sym} 320 700 0 0 {name=l44 lab=vdd}
T {W 4u: drives the first line stage} 360 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 0 {name=l45 lab=out}
C {lab_pin.sym} 280 850 2 0 {name=l46 lab=a}
C {lab_pin.sym} 320 880 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 850 0 0 {name=l48 lab=vss}
T {W 2u: P/N 2 for equal edges} 360 840 0 0 0.2 0.2 {}
C {capa.sym} 800 600 0 0 {name=Cwire1 m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=a}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=vss}
T {estimated wire load, short local node} 840 590 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=Cwire2 m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 800 770 0 0 {name=l51 lab=out}
C {lab_pin.sym} 800 830 0 0 {name=l52 lab=vss}
T {estimated wire load, 20 um to the delay line} 840 790 0 0 0.2 0.2 {}
