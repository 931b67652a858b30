v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Strobe divider: divide by 2 and by 4 of each delayed strobe edge, reset before the preamble} -300 -500 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=clk_rise}
C {ipin.sym} -300 300 0 0 {name=p2 lab=clk_fall}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=rst}
C {opin.sym} 1500 -100 0 0 {name=p4 lab=ck2_rise}
C {opin.sym} 1500 0 0 0 {name=p5 lab=ck4_rise}
C {opin.sym} 1500 300 0 0 {name=p6 lab=ck2_fall}
C {opin.sym} 1500 400 0 0 {name=p7 lab=ck4_fall}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -430 0 0 {name=p9 lab=vss}
T {RESET} -100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -430 0 0 {name=Irstp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -370 0 0 {name=Irstn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 -400 -80 -400 {lab=rst}
N -80 -430 -80 -370 {lab=rst}
N -40 -400 40 -400 {lab=rst_b}
C {lab_pin.sym} 40 -400 0 1 {name=l1 lab=rst_b}
C {lab_pin.sym} -40 -460 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -40 -430 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -40 -370 2 0 {name=l4 lab=vss}
C {lab_pin.sym} -40 -340 0 0 {name=l5 lab=vss}
T {static} -20 -370 0 0 0.15 0.15 {}
T {CLOCK COMPLEMENTS of clk_rise, the rise half-rate clock, clk_fall and the fall half-rate clock} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -430 0 0 {name=Icp[3:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -370 0 0 {name=Icn[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -430 220 -370 {lab=clk_rise,r2s_xb,clk_fall,f2s_fb}
C {lab_pin.sym} 220 -400 0 0 {name=l6 lab=clk_rise,r2s_xb,clk_fall,f2s_fb}
N 260 -400 340 -400 {lab=r2_cb,r4_cb,f2_cb,f4_cb}
C {lab_pin.sym} 340 -400 0 1 {name=l7 lab=r2_cb,r4_cb,f2_cb,f4_cb}
C {lab_pin.sym} 260 -460 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 260 -430 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 260 -370 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 260 -340 0 0 {name=l11 lab=vss}
T {0.5u/1u: two latch gates each} 280 -360 0 0 0.15 0.15 {}
T {RISE: master set and slave reset by rst, each pair toggling on its clock} -100 -200 0 0 0.2 0.2 {}
N -300 -100 -40 -100 {lab=clk_rise}
C {strobe_latch_set.sym} 0 -140 0 0 {name=xr2m}
C {lab_pin.sym} -40 -140 0 0 {name=l20 lab=r2s_fb}
C {lab_pin.sym} -40 -120 0 0 {name=l21 lab=r2_cb}
C {lab_pin.sym} -40 -80 0 0 {name=l23 lab=rst}
N -40 -100 -40 -100 {lab=clk_rise}
C {lab_pin.sym} 40 -140 0 1 {name=l24 lab=r2m_fb}
N 40 -120 160 -120 {lab=r2m_xb}
C {lab_pin.sym} 100 -120 0 1 {name=l25 lab=r2m_xb}
C {strobe_latch_reset.sym} 200 -120 0 0 {name=xr2s}
C {lab_pin.sym} 160 -100 0 0 {name=l26 lab=clk_rise}
C {lab_pin.sym} 160 -80 0 0 {name=l27 lab=r2_cb}
C {lab_pin.sym} 160 -60 0 0 {name=l28 lab=rst_b}
C {lab_pin.sym} 240 -120 0 1 {name=l29 lab=r2s_fb}
N 240 -100 400 -100 {lab=r2s_xb}
C {lab_pin.sym} 320 -100 0 1 {name=l30 lab=r2s_xb}
C {strobe_latch_set.sym} 440 -40 0 0 {name=xr4m}
C {lab_pin.sym} 400 -40 0 0 {name=l31 lab=r4s_fb}
C {lab_pin.sym} 400 -20 0 0 {name=l32 lab=r4_cb}
C {lab_pin.sym} 400 0 0 0 {name=l33 lab=r2s_xb}
C {lab_pin.sym} 400 20 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 480 -40 0 1 {name=l35 lab=r4m_fb}
N 480 -20 600 -20 {lab=r4m_xb}
C {lab_pin.sym} 540 -20 0 1 {name=l36 lab=r4m_xb}
C {strobe_latch_reset.sym} 640 -20 0 0 {name=xr4s}
C {lab_pin.sym} 600 0 0 0 {name=l37 lab=r2s_xb}
C {lab_pin.sym} 600 20 0 0 {name=l38 lab=r4_cb}
C {lab_pin.sym} 600 40 0 0 {name=l39 lab=rst_b}
C {lab_pin.sym} 680 -20 0 1 {name=l40 lab=r4s_fb}
N 680 0 800 0 {lab=r4s_xb}
C {lab_pin.sym} 740 0 0 1 {name=l41 lab=r4s_xb}
N 400 -100 800 -100 {lab=r2s_xb}
T {FALL: as the rise half, ck2_fall taken from the slave's true output} -100 200 0 0 0.2 0.2 {}
N -300 300 -40 300 {lab=clk_fall}
C {strobe_latch_set.sym} 0 260 0 0 {name=xf2m}
C {lab_pin.sym} -40 260 0 0 {name=l50 lab=f2s_fb}
C {lab_pin.sym} -40 280 0 0 {name=l51 lab=f2_cb}
C {lab_pin.sym} -40 320 0 0 {name=l52 lab=rst}
C {lab_pin.sym} 40 260 0 1 {name=l53 lab=f2m_fb}
N 40 280 160 280 {lab=f2m_xb}
C {lab_pin.sym} 100 280 0 1 {name=l54 lab=f2m_xb}
C {strobe_latch_reset.sym} 200 280 0 0 {name=xf2s}
C {lab_pin.sym} 160 300 0 0 {name=l55 lab=clk_fall}
C {lab_pin.sym} 160 320 0 0 {name=l56 lab=f2_cb}
C {lab_pin.sym} 160 340 0 0 {name=l57 lab=rst_b}
N 240 280 400 280 {lab=f2s_fb}
C {lab_pin.sym} 320 280 0 1 {name=l58 lab=f2s_fb}
C {lab_pin.sym} 240 300 0 1 {name=l59 lab=f2s_xb}
C {strobe_latch_set.sym} 440 360 0 0 {name=xf4m}
C {lab_pin.sym} 400 360 0 0 {name=l60 lab=f4s_fb}
C {lab_pin.sym} 400 380 0 0 {name=l61 lab=f4_cb}
C {lab_pin.sym} 400 400 0 0 {name=l62 lab=f2s_fb}
C {lab_pin.sym} 400 420 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 480 360 0 1 {name=l64 lab=f4m_fb}
N 480 380 600 380 {lab=f4m_xb}
C {lab_pin.sym} 540 380 0 1 {name=l65 lab=f4m_xb}
C {strobe_latch_reset.sym} 640 380 0 0 {name=xf4s}
C {lab_pin.sym} 600 400 0 0 {name=l66 lab=f2s_fb}
C {lab_pin.sym} 600 420 0 0 {name=l67 lab=f4_cb}
C {lab_pin.sym} 600 440 0 0 {name=l68 lab=rst_b}
C {lab_pin.sym} 680 380 0 1 {name=l69 lab=f4s_fb}
N 680 400 800 400 {lab=f4s_xb}
C {lab_pin.sym} 740 400 0 1 {name=l70 lab=f4s_xb}
N 400 280 800 280 {lab=f2s_fb}
T {OUTPUT BUFFERS} 800 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -130 0 0 {name=Ob1p[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -70 0 0 {name=Ob1n[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -130 820 -70 {lab=r2s_xb,r4s_xb,f2s_fb,f4s_xb}
C {lab_pin.sym} 820 -100 0 0 {name=l80 lab=r2s_xb,r4s_xb,f2s_fb,f4s_xb}
N 860 -100 1000 -100 {lab=early[3:0]}
C {lab_pin.sym} 930 -100 0 1 {name=l81 lab=early[3:0]}
C {lab_pin.sym} 860 -160 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 860 -130 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 860 -70 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 860 -40 0 0 {name=l85 lab=vss}
T {1u/2u: light on the latch node that clocks the next stage} 840 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -130 0 0 {name=Ob2p[3:0] l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -70 0 0 {name=Ob2n[3:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -130 1000 -70 {lab=early[3:0]}
N 1040 -100 1180 -100 {lab=late[3:0]}
C {lab_pin.sym} 1110 -100 0 1 {name=l86 lab=late[3:0]}
C {lab_pin.sym} 1040 -160 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1040 -130 2 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1040 -70 2 0 {name=l89 lab=vss}
C {lab_pin.sym} 1040 -40 0 0 {name=l90 lab=vss}
T {3u/6u: fan-out of three} 1040 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -130 0 0 {name=Ob3p[3:0] l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -70 0 0 {name=Ob3n[3:0] l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -130 1180 -70 {lab=late[3:0]}
N 1220 -100 1400 -100 {lab=ck2_rise,ck4_rise,ck2_fall,ck4_fall}
C {lab_pin.sym} 1400 -100 0 1 {name=l91 lab=ck2_rise,ck4_rise,ck2_fall,ck4_fall}
C {lab_pin.sym} 1220 -160 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 1220 -130 2 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 -70 2 0 {name=l94 lab=vss}
C {lab_pin.sym} 1220 -40 0 0 {name=l95 lab=vss}
T {8u/16u: eight demultiplexers (about 200 fF on ck2, 280 fF on ck4) and 60 fF of route, edges near 100 ps at ss} 1220 -20 0 0 0.15 0.15 {}
T {LATCH SUPPLIES} -100 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -160 0 0 {name=s1 lab=vdd}
C {lab_pin.sym} 0 -60 0 0 {name=g1 lab=vss}
C {lab_pin.sym} 200 -140 0 0 {name=s2 lab=vdd}
C {lab_pin.sym} 200 -40 0 0 {name=g2 lab=vss}
C {lab_pin.sym} 440 -60 0 0 {name=s3 lab=vdd}
C {lab_pin.sym} 440 40 0 0 {name=g3 lab=vss}
C {lab_pin.sym} 640 -40 0 0 {name=s4 lab=vdd}
C {lab_pin.sym} 640 60 0 0 {name=g4 lab=vss}
C {lab_pin.sym} 0 240 0 0 {name=s5 lab=vdd}
C {lab_pin.sym} 0 340 0 0 {name=g5 lab=vss}
C {lab_pin.sym} 200 260 0 0 {name=s6 lab=vdd}
C {lab_pin.sym} 200 360 0 0 {name=g6 lab=vss}
C {lab_pin.sym} 440 340 0 0 {name=s7 lab=vdd}
C {lab_pin.sym} 440 440 0 0 {name=g7 lab=vss}
C {lab_pin.sym} 640 360 0 0 {name=s8 lab=vdd}
C {lab_pin.sym} 640 460 0 0 {name=g8 lab=vss}
T {ESTIMATED WIRE LOADS} 0 620 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=Cwire_out[3:0] m=1 value=8f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 0 670 0 0 {name=w1 lab=ck2_rise,ck4_rise,ck2_fall,ck4_fall}
C {lab_pin.sym} 0 730 0 0 {name=w2 lab=vss}
C {capa.sym} 200 700 0 0 {name=Cwire_in[2:0] m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 200 670 0 0 {name=w3 lab=clk_rise,clk_fall,rst}
C {lab_pin.sym} 200 730 0 0 {name=w4 lab=vss}
