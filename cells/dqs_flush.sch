v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Strobe output stage with flush: strobe = NOT strobe_b OR (flush_en AND ck800); flush_en is latched while ck800 is low, so the flush pulses are whole ck800 high phases} -300 -620 0 0 0.3 0.3 {}
C {ipin.sym} -300 -360 0 0 {name=p1 lab=strobe_b}
C {ipin.sym} -300 0 0 0 {name=p2 lab=flush_en}
C {ipin.sym} -300 160 0 0 {name=p3 lab=ck800}
C {opin.sym} 1300 -360 0 0 {name=p4 lab=strobe}
C {iopin.sym} -300 -540 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -510 0 0 {name=p6 lab=vss}
N -300 -360 -200 -360 {lab=strobe_b}
C {lab_pin.sym} -200 -360 0 1 {name=l1 lab=strobe_b}
N -300 0 -200 0 {lab=flush_en}
C {lab_pin.sym} -200 0 0 1 {name=l2 lab=flush_en}
N -300 160 -200 160 {lab=ck800}
C {lab_pin.sym} -200 160 0 1 {name=l3 lab=ck800}
T {CLOCK INVERTER} -160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=Mckp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=Mckn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 200 -120 300 {lab=ck800}
C {lab_pin.sym} -120 250 0 0 {name=l4 lab=ck800}
C {lab_pin.sym} -80 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -80 200 2 0 {name=l6 lab=vdd}
N -80 230 -80 270 {lab=ckb}
C {lab_pin.sym} -80 250 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} -80 300 2 0 {name=l8 lab=vss}
C {lab_pin.sym} -80 330 0 0 {name=l9 lab=vss}
T {1u/0.5u: drives the four latch gates} -60 320 0 0 0.15 0.15 {}
T {LATCH, OPEN WHILE CK800 IS LOW} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mtin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mtip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 -30 220 -30 {lab=flush_en}
C {lab_pin.sym} 120 -30 0 0 {name=l10 lab=flush_en}
N 120 30 220 30 {lab=x}
C {lab_pin.sym} 80 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=ck800}
C {lab_pin.sym} 120 0 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l14 lab=vdd}
N 220 30 300 30 {lab=x}
C {lab_pin.sym} 260 30 0 1 {name=l15 lab=x}
T {0.5u/1u: flush_en is a logic level, held for a UI} 80 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -60 0 0 {name=Mlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 40 0 0 {name=Mln l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -60 320 -60 {lab=x}
N 300 -60 300 40 {lab=x}
N 300 40 320 40 {lab=x}
C {lab_pin.sym} 360 -90 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 360 -60 2 0 {name=l17 lab=vdd}
N 360 -30 360 10 {lab=xb}
C {lab_pin.sym} 360 -10 0 1 {name=l18 lab=xb}
C {lab_pin.sym} 360 40 2 0 {name=l19 lab=vss}
C {lab_pin.sym} 360 70 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=Mfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 40 0 0 {name=Mfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 440 -60 440 40 {lab=xb}
C {lab_pin.sym} 440 -10 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 480 -90 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 480 -60 2 0 {name=l23 lab=vdd}
N 480 -30 480 10 {lab=xf}
C {lab_pin.sym} 480 -10 0 1 {name=l24 lab=xf}
C {lab_pin.sym} 480 40 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 480 70 0 0 {name=l26 lab=vss}
T {0.3u/0.5u: weak feedback inverter} 420 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mtfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mtfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 170 420 170 {lab=xf}
C {lab_pin.sym} 320 170 0 0 {name=l27 lab=xf}
N 320 230 420 230 {lab=x}
C {lab_pin.sym} 320 230 0 0 {name=l28 lab=x}
C {lab_pin.sym} 280 200 0 0 {name=l29 lab=ck800}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 320 200 2 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 2 0 {name=l32 lab=vdd}
T {0.3u/0.5u: closes the loop while ck800 is high; the input gate overrides it} 280 250 0 0 0.15 0.15 {}
T {FLUSH NAND} 600 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=Mgpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -60 0 0 {name=Mgpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l33 lab=x}
C {lab_pin.sym} 740 -60 0 0 {name=l34 lab=ck800}
C {lab_pin.sym} 660 -90 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 660 -60 2 0 {name=l36 lab=vdd}
C {lab_pin.sym} 780 -90 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 -60 2 0 {name=l38 lab=vdd}
N 660 -30 660 -10 {lab=flush_b}
N 660 -10 780 -10 {lab=flush_b}
N 780 -30 780 -10 {lab=flush_b}
N 660 -10 660 10 {lab=flush_b}
C {lab_pin.sym} 720 -10 0 1 {name=l39 lab=flush_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=Mgna l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=Mgnb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 40 0 0 {name=l40 lab=x}
C {lab_pin.sym} 660 40 2 0 {name=l41 lab=vss}
N 660 70 660 90 {lab=gate_mid}
C {lab_pin.sym} 660 80 0 1 {name=l42 lab=gate_mid}
C {lab_pin.sym} 620 120 0 0 {name=l43 lab=ck800}
C {lab_pin.sym} 660 120 2 0 {name=l44 lab=vss}
C {lab_pin.sym} 660 150 0 0 {name=l45 lab=vss}
T {2u: drives the output stage's two flush gates; ck800 at the foot, away from flush_b} 600 170 0 0 0.15 0.15 {}
T {OUTPUT STAGE, IN PLACE OF THE RECEIVER'S INVERTER} 920 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -460 0 0 {name=Mopa l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=Mopb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -460 0 0 {name=l46 lab=strobe_b}
C {lab_pin.sym} 1060 -460 0 0 {name=l47 lab=flush_b}
C {lab_pin.sym} 980 -490 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 980 -460 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1100 -490 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1100 -460 2 0 {name=l51 lab=vdd}
N 980 -430 980 -360 {lab=strobe}
N 1100 -430 1100 -360 {lab=strobe}
N 980 -360 1300 -360 {lab=strobe}
N 980 -360 980 -330 {lab=strobe}
T {4u: the receiver's former inverter, so the rising strobe keeps its edge} 1120 -500 0 0 0.15 0.15 {}
T {2u: flush pulses only, their rise need not match} 1120 -480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -300 0 0 {name=Mona l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -220 0 0 {name=Monb l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -300 0 0 {name=l52 lab=strobe_b}
C {lab_pin.sym} 980 -300 2 0 {name=l53 lab=vss}
N 980 -270 980 -250 {lab=out_mid}
C {lab_pin.sym} 980 -260 0 1 {name=l54 lab=out_mid}
C {lab_pin.sym} 940 -220 0 0 {name=l55 lab=flush_b}
C {lab_pin.sym} 980 -220 2 0 {name=l56 lab=vss}
C {lab_pin.sym} 980 -190 0 0 {name=l57 lab=vss}
T {4u each: twice the former 2u, for the stack; strobe_b on top, next to the output} 1000 -180 0 0 0.15 0.15 {}
C {capa.sym} 1200 -280 0 0 {name=Cwire_out m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 -310 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 1200 -250 0 0 {name=l59 lab=vss}
C {capa.sym} 560 260 0 0 {name=Cwire_x m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 560 230 0 0 {name=l60 lab=x}
C {lab_pin.sym} 560 290 0 0 {name=l61 lab=vss}
