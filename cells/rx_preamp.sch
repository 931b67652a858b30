v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LOADS} 280 -300 0 0 0.3 0.3 {}
T {INPUT PAIR} 280 -20 0 0 0.3 0.3 {}
T {BIAS AND TAIL} 120 520 0 0 0.3 0.3 {}
T {rppd W 2u L 15u, about 2 kohm: gain 3.7 (ss) to 5.5 (ff) at 0.7 VDDQ, 1.5 GHz into two samplers at ss} 660 -190 0 0 0.16 0.16 {}
T {W 64u L 0.4u: 26 um2 for 0.9 mV offset sigma. L 0.2u mismatched twice as much at the same area} 660 10 0 0 0.16 0.16 {}
T {rppd W 0.5u L 35u, about 18 kohm: 40 uA of reference while en is high} 170 310 0 0 0.16 0.16 {}
T {the switch and pull-down leave no current in the preamp while en is low} 20 150 0 0 0.16 0.16 {}
T {W 80u in eight fingers, eight times the bias device: 320 uA, 0.25 V of drain headroom at vref 0.57 V (ss). Not m=8, because ngspice replaces an inner m with the m of a grouped instance} 500 400 0 0 0.16 0.16 {}
C {iopin.sym} 0 -190 0 0 {name=p6 lab=vdd}
C {ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 200 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 290 0 0 {name=p3 lab=en}
C {iopin.sym} 0 480 0 0 {name=p7 lab=vss}
C {opin.sym} 900 -90 0 0 {name=p4 lab=outp}
C {opin.sym} 900 -50 0 0 {name=p5 lab=outn}
N 0 -190 320 -190 {lab=vdd}
N 320 -190 620 -190 {lab=vdd}
C {sg13g2_pr/rppd.sym} 320 -160 0 0 {name=Rloadn w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -160 0 0 {name=Rloadp w=2e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 320 -130 320 -50 {lab=outn}
N 320 -50 320 -30 {lab=outn}
N 620 -130 620 -90 {lab=outp}
N 620 -90 620 -30 {lab=outp}
N 320 -50 860 -50 {lab=outn}
N 860 -50 900 -50 {lab=outn}
N 620 -90 760 -90 {lab=outp}
N 760 -90 900 -90 {lab=outp}
C {capa.sym} 760 -60 0 0 {name=Cwire_outp m=1 value=3f}
C {lab_pin.sym} 760 -30 0 0 {name=l1 lab=vss}
C {capa.sym} 860 -20 0 0 {name=Cwire_outn m=1 value=3f}
C {lab_pin.sym} 860 10 0 0 {name=l2 lab=vss}
T {estimated wire load} 770 20 0 0 0.16 0.16 {}
N 0 0 280 0 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Minp l=0.4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l3 lab=vss}
N 0 200 540 200 {lab=inn}
N 540 200 540 0 {lab=inn}
N 540 0 580 0 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Minn l=0.4u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l4 lab=vss}
N 320 30 320 60 {lab=tail}
N 320 60 470 60 {lab=tail}
N 470 60 620 60 {lab=tail}
N 620 60 620 30 {lab=tail}
N 470 60 470 380 {lab=tail}
C {capa.sym} 700 90 0 0 {name=Cwire_tail m=1 value=2f}
N 620 60 700 60 {lab=tail}
C {lab_pin.sym} 700 120 0 0 {name=l5 lab=vss}
C {sg13g2_pr/rppd.sym} 150 350 0 0 {name=Rbias w=0.5e-6 l=35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 150 380 230 380 {lab=bias}
N 230 380 270 380 {lab=bias}
N 230 380 230 410 {lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 410 0 0 {name=Mbias l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 410 0 1 {name=l6 lab=vss}
N 270 380 330 380 {lab=bias}
N 330 380 330 410 {lab=bias}
N 330 410 430 410 {lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 410 0 0 {name=Mtail l=0.5u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 410 0 1 {name=l7 lab=vss}
N 0 480 270 480 {lab=vss}
N 270 480 470 480 {lab=vss}
N 270 440 270 480 {lab=vss}
N 470 440 470 480 {lab=vss}
C {lab_pin.sym} 470 60 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 150 380 0 0 {name=l9 lab=bias}
N 0 290 40 290 {lab=en}
N 40 240 40 290 {lab=en}
N 40 290 40 340 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 240 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 210 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 80 240 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 340 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 370 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 80 340 0 1 {name=l13 lab=vss}
N 80 270 80 290 {lab=en_b}
N 80 290 80 310 {lab=en_b}
N 80 290 110 290 {lab=en_b}
C {lab_pin.sym} 80 290 0 0 {name=l14 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 290 0 0 {name=Mswitch l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 150 260 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 150 290 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 470 0 0 {name=Mpull l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 310 470 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 350 440 0 1 {name=l18 lab=bias}
C {lab_pin.sym} 350 470 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 350 500 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 150 320 0 0 {name=l21 lab=ref}
