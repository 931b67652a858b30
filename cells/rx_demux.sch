v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1:4 latch demultiplexer: a ck2 stage splits the sampler stream in two, ck4 stages split each again} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -300 0 0 {name=p2 lab=ck2}
C {ipin.sym} -200 -270 0 0 {name=p3 lab=ck4}
C {opin.sym} 1500 0 0 0 {name=p4 lab=q3}
C {opin.sym} 1500 100 0 0 {name=p5 lab=q1}
C {opin.sym} 1500 300 0 0 {name=p6 lab=q2}
C {opin.sym} 1500 400 0 0 {name=p7 lab=q0}
C {iopin.sym} -200 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 -210 0 0 {name=p9 lab=vss}
T {LOCAL CLOCKS} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 0 {name=Ick2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -240 0 0 {name=Ick2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -300 20 -240 {lab=ck2}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=ck2}
N 60 -270 120 -270 {lab=ck2b}
C {lab_pin.sym} 120 -270 0 1 {name=l2 lab=ck2b}
C {lab_pin.sym} 60 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 60 -300 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 60 -240 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 60 -210 0 0 {name=l6 lab=vss}
T {1u/2u: complement of ck2 for five latch gates within 25 ps of ck2 at ss} 80 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=Ick4p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -240 0 0 {name=Ick4n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -300 320 -240 {lab=ck4}
C {lab_pin.sym} 320 -270 0 0 {name=l7 lab=ck4}
N 360 -270 420 -270 {lab=ck4b}
C {lab_pin.sym} 420 -270 0 1 {name=l8 lab=ck4b}
C {lab_pin.sym} 360 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 360 -300 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 360 -240 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 360 -210 0 0 {name=l12 lab=vss}
T {1.5u/3u: complement of ck4 for ten latch gates within 25 ps of ck4 at ss} 380 -230 0 0 0.15 0.15 {}
T {CK2 STAGE: a takes the bits while ck2 is low, b while it is high} -100 -80 0 0 0.2 0.2 {}
N -200 0 -40 0 {lab=d}
N -80 0 -80 200 {lab=d}
N -80 200 -40 200 {lab=d}
C {strobe_latch.sym} 0 0 0 0 {name=xa1}
C {lab_pin.sym} -40 20 0 0 {name=l20 lab=ck2b}
C {lab_pin.sym} -40 40 0 0 {name=l21 lab=ck2}
N 40 0 160 0 {lab=a1}
C {lab_pin.sym} 100 0 0 1 {name=l22 lab=a1}
C {strobe_latch.sym} 200 0 0 0 {name=xa2}
C {lab_pin.sym} 160 20 0 0 {name=l23 lab=ck2}
C {lab_pin.sym} 160 40 0 0 {name=l24 lab=ck2b}
N 240 0 460 0 {lab=a2}
C {lab_pin.sym} 300 0 0 1 {name=l25 lab=a2}
C {strobe_latch.sym} 0 200 0 0 {name=xb1}
C {lab_pin.sym} -40 220 0 0 {name=l26 lab=ck2}
C {lab_pin.sym} -40 240 0 0 {name=l27 lab=ck2b}
N 40 200 160 200 {lab=b1}
C {lab_pin.sym} 100 200 0 1 {name=l28 lab=b1}
C {strobe_latch.sym} 200 200 0 0 {name=xb2}
C {lab_pin.sym} 160 220 0 0 {name=l29 lab=ck2b}
C {lab_pin.sym} 160 240 0 0 {name=l30 lab=ck2}
N 240 200 360 200 {lab=b2}
C {lab_pin.sym} 300 200 0 1 {name=l31 lab=b2}
C {strobe_latch.sym} 400 200 0 0 {name=xb3}
C {lab_pin.sym} 360 220 0 0 {name=l32 lab=ck2}
C {lab_pin.sym} 360 240 0 0 {name=l33 lab=ck2b}
N 440 200 460 200 {lab=b3}
N 460 200 460 400 {lab=b3}
C {lab_pin.sym} 460 300 0 1 {name=l34 lab=b3}
T {CK4 STAGE} 500 -80 0 0 0.2 0.2 {}
N 460 0 460 100 {lab=a2}
N 460 0 560 0 {lab=a2}
N 460 100 560 100 {lab=a2}
C {strobe_latch.sym} 600 0 0 0 {name=xar1}
C {lab_pin.sym} 560 20 0 0 {name=l40 lab=ck4b}
C {lab_pin.sym} 560 40 0 0 {name=l41 lab=ck4}
N 640 0 760 0 {lab=ar1}
C {lab_pin.sym} 700 0 0 1 {name=l42 lab=ar1}
C {strobe_latch.sym} 800 0 0 0 {name=xar2}
C {lab_pin.sym} 760 20 0 0 {name=l43 lab=ck4}
C {lab_pin.sym} 760 40 0 0 {name=l44 lab=ck4b}
C {lab_pin.sym} 840 0 0 1 {name=l45 lab=ar2}
N 840 20 1180 20 {lab=ar2_b}
C {strobe_latch.sym} 600 100 0 0 {name=xaf1}
C {lab_pin.sym} 560 120 0 0 {name=l46 lab=ck4}
C {lab_pin.sym} 560 140 0 0 {name=l47 lab=ck4b}
N 640 100 760 100 {lab=af1}
C {lab_pin.sym} 700 100 0 1 {name=l48 lab=af1}
C {strobe_latch.sym} 800 100 0 0 {name=xaf2}
C {lab_pin.sym} 760 120 0 0 {name=l49 lab=ck4b}
C {lab_pin.sym} 760 140 0 0 {name=l50 lab=ck4}
N 840 100 960 100 {lab=af2}
C {lab_pin.sym} 900 100 0 1 {name=l51 lab=af2}
C {strobe_latch.sym} 1000 100 0 0 {name=xaf3}
C {lab_pin.sym} 960 120 0 0 {name=l52 lab=ck4}
C {lab_pin.sym} 960 140 0 0 {name=l53 lab=ck4b}
C {lab_pin.sym} 1040 100 0 1 {name=l54 lab=af3}
N 1040 120 1180 120 {lab=af3_b}
N 460 400 460 300 {lab=b3}
N 460 300 560 300 {lab=b3}
N 460 400 560 400 {lab=b3}
C {strobe_latch.sym} 600 300 0 0 {name=xbr1}
C {lab_pin.sym} 560 320 0 0 {name=l60 lab=ck4b}
C {lab_pin.sym} 560 340 0 0 {name=l61 lab=ck4}
N 640 300 760 300 {lab=br1}
C {lab_pin.sym} 700 300 0 1 {name=l62 lab=br1}
C {strobe_latch.sym} 800 300 0 0 {name=xbr2}
C {lab_pin.sym} 760 320 0 0 {name=l63 lab=ck4}
C {lab_pin.sym} 760 340 0 0 {name=l64 lab=ck4b}
C {lab_pin.sym} 840 300 0 1 {name=l65 lab=br2}
N 840 320 1180 320 {lab=br2_b}
C {strobe_latch.sym} 600 400 0 0 {name=xbf1}
C {lab_pin.sym} 560 420 0 0 {name=l66 lab=ck4}
C {lab_pin.sym} 560 440 0 0 {name=l67 lab=ck4b}
N 640 400 760 400 {lab=bf1}
C {lab_pin.sym} 700 400 0 1 {name=l68 lab=bf1}
C {strobe_latch.sym} 800 400 0 0 {name=xbf2}
C {lab_pin.sym} 760 420 0 0 {name=l69 lab=ck4b}
C {lab_pin.sym} 760 440 0 0 {name=l70 lab=ck4}
N 840 400 960 400 {lab=bf2}
C {lab_pin.sym} 900 400 0 1 {name=l71 lab=bf2}
C {strobe_latch.sym} 1000 400 0 0 {name=xbf3}
C {lab_pin.sym} 960 420 0 0 {name=l72 lab=ck4}
C {lab_pin.sym} 960 440 0 0 {name=l73 lab=ck4b}
C {lab_pin.sym} 1040 400 0 1 {name=l74 lab=bf3}
N 1040 420 1180 420 {lab=bf3_b}
T {OUTPUTS: each word bit through an inverter to the read FIFO} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -10 0 0 {name=Ioq3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=Ioq3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -10 1180 50 {lab=ar2_b}
N 1220 20 1500 20 {lab=q3}
N 1500 0 1500 20 {lab=q3}
C {lab_pin.sym} 1220 -40 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1220 -10 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 50 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 1220 80 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 90 0 0 {name=Ioq1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=Ioq1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 120 1280 120 {lab=af3_b}
N 1280 90 1280 150 {lab=af3_b}
N 1320 120 1500 120 {lab=q1}
N 1500 100 1500 120 {lab=q1}
C {lab_pin.sym} 1320 60 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1320 90 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1320 150 2 0 {name=l86 lab=vss}
C {lab_pin.sym} 1320 180 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 290 0 0 {name=Ioq2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=Ioq2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 290 1180 350 {lab=br2_b}
N 1220 320 1500 320 {lab=q2}
N 1500 300 1500 320 {lab=q2}
C {lab_pin.sym} 1220 260 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1220 290 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 350 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1220 380 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 390 0 0 {name=Ioq0p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=Ioq0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 420 1280 420 {lab=bf3_b}
N 1280 390 1280 450 {lab=bf3_b}
N 1320 420 1500 420 {lab=q0}
N 1500 400 1500 420 {lab=q0}
C {lab_pin.sym} 1320 360 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1320 390 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 450 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l95 lab=vss}
T {2u/1u: drives the read FIFO input} 1340 480 0 0 0.15 0.15 {}
T {LATCH SUPPLIES} -100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -20 0 0 {name=s1 lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=g1 lab=vss}
C {lab_pin.sym} 200 -20 0 0 {name=s2 lab=vdd}
C {lab_pin.sym} 200 60 0 0 {name=g2 lab=vss}
C {lab_pin.sym} 0 180 0 0 {name=s3 lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=g3 lab=vss}
C {lab_pin.sym} 200 180 0 0 {name=s4 lab=vdd}
C {lab_pin.sym} 200 260 0 0 {name=g4 lab=vss}
C {lab_pin.sym} 400 180 0 0 {name=s5 lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=g5 lab=vss}
C {lab_pin.sym} 600 -20 0 0 {name=s6 lab=vdd}
C {lab_pin.sym} 600 60 0 0 {name=g6 lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=s7 lab=vdd}
C {lab_pin.sym} 800 60 0 0 {name=g7 lab=vss}
C {lab_pin.sym} 600 80 0 0 {name=s8 lab=vdd}
C {lab_pin.sym} 600 160 0 0 {name=g8 lab=vss}
C {lab_pin.sym} 800 80 0 0 {name=s9 lab=vdd}
C {lab_pin.sym} 800 160 0 0 {name=g9 lab=vss}
C {lab_pin.sym} 1000 80 0 0 {name=s10 lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=g10 lab=vss}
C {lab_pin.sym} 600 280 0 0 {name=s11 lab=vdd}
C {lab_pin.sym} 600 360 0 0 {name=g11 lab=vss}
C {lab_pin.sym} 800 280 0 0 {name=s12 lab=vdd}
C {lab_pin.sym} 800 360 0 0 {name=g12 lab=vss}
C {lab_pin.sym} 600 380 0 0 {name=s13 lab=vdd}
C {lab_pin.sym} 600 460 0 0 {name=g13 lab=vss}
C {lab_pin.sym} 800 380 0 0 {name=s14 lab=vdd}
C {lab_pin.sym} 800 460 0 0 {name=g14 lab=vss}
C {lab_pin.sym} 1000 380 0 0 {name=s15 lab=vdd}
C {lab_pin.sym} 1000 460 0 0 {name=g15 lab=vss}
T {ESTIMATED WIRE LOADS} 0 620 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cwire_q[3:0] m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 670 0 0 {name=w1 lab=q3,q2,q1,q0}
C {lab_pin.sym} 0 730 0 0 {name=w2 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cwire_clock[4:0] m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 670 0 0 {name=w3 lab=d,ck2,ck4,ck2b,ck4b}
C {lab_pin.sym} 200 730 0 0 {name=w4 lab=vss}
