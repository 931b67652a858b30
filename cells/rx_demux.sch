v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {1:4 latch demultiplexer: a ck2 stage splits the sampler stream in two, ck4 stages split each again} -300 -600 0 0 0.3 0.3 {}
T {Fifteen transmission-gate latches a1 a2 | b1 b2 b3 | ar1 ar2 | af1 af2 af3 | br1 br2 | bf1 bf2 bf3, each device an instance array} -300 -560 0 0 0.2 0.2 {}
T {Flat on purpose: ngspice takes m= on a cell only if it holds no subcircuit, and the benches load the byte with m=8} -300 -530 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=ck2}
C {ipin.sym} -300 -410 0 0 {name=p3 lab=ck4}
C {opin.sym} 1400 -300 0 0 {name=p4 lab=q3}
C {opin.sym} 1400 -200 0 0 {name=p5 lab=q2}
C {opin.sym} 1400 -100 0 0 {name=p6 lab=q1}
C {opin.sym} 1400 0 0 0 {name=p7 lab=q0}
C {iopin.sym} -300 -380 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -350 0 0 {name=p9 lab=vss}
C {lab_pin.sym} -300 -300 0 1 {name=l0 lab=d}
T {LOCAL CLOCKS} -100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -420 0 0 {name=Ick2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -360 0 0 {name=Ick2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -420 -80 -360 {lab=ck2}
C {lab_pin.sym} -80 -390 0 0 {name=l1 lab=ck2}
N -40 -390 20 -390 {lab=ck2b}
C {lab_pin.sym} 20 -390 0 1 {name=l2 lab=ck2b}
C {lab_pin.sym} -40 -450 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -40 -420 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} -40 -360 2 0 {name=l5 lab=vss}
C {lab_pin.sym} -40 -330 0 0 {name=l6 lab=vss}
T {1u/2u: complement of ck2 for five latch gates within 25 ps of ck2 at ss} -20 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -420 0 0 {name=Ick4p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=Ick4n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -420 220 -360 {lab=ck4}
C {lab_pin.sym} 220 -390 0 0 {name=l7 lab=ck4}
N 260 -390 320 -390 {lab=ck4b}
C {lab_pin.sym} 320 -390 0 1 {name=l8 lab=ck4b}
C {lab_pin.sym} 260 -450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 260 -420 2 0 {name=l10 lab=vdd}
C {lab_pin.sym} 260 -360 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 -330 0 0 {name=l12 lab=vss}
T {1.5u/3u: complement of ck4 for ten latch gates within 25 ps of ck4 at ss} 280 -340 0 0 0.15 0.15 {}
T {INPUT GATES} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -160 0 0 {name=Mtin[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -160 0 0 {name=Mtip[14:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -40 -190 80 -190 {lab=d,a1_fb,d,b1_fb,b2_fb,a2_fb,ar1_fb,a2_fb,af1_fb,af2_fb,b3_fb,br1_fb,b3_fb,bf1_fb,bf2_fb}
C {lab_pin.sym} -40 -190 0 0 {name=l13 lab=d,a1_fb,d,b1_fb,b2_fb,a2_fb,ar1_fb,a2_fb,af1_fb,af2_fb,b3_fb,br1_fb,b3_fb,bf1_fb,bf2_fb}
N -40 -130 80 -130 {lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} 80 -130 0 1 {name=l14 lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} -80 -160 0 0 {name=l15 lab=ck2b,ck2,ck2,ck2b,ck2,ck4b,ck4,ck4,ck4b,ck4,ck4b,ck4,ck4,ck4b,ck4}
C {lab_pin.sym} 40 -160 0 0 {name=l16 lab=ck2,ck2b,ck2b,ck2,ck2b,ck4,ck4b,ck4b,ck4,ck4b,ck4,ck4b,ck4b,ck4,ck4b}
C {lab_pin.sym} -40 -160 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 80 -160 2 0 {name=l18 lab=vdd}
T {0.5u: passes 1.25 ns data easily; 1.0u: passes the high level} -100 -90 0 0 0.15 0.15 {}
T {LATCH GATES} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -190 0 0 {name=Mip[14:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -130 0 0 {name=Min[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -190 340 -130 {lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} 340 -160 0 0 {name=l19 lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
N 380 -160 520 -160 {lab=a1_xb,a2_xb,b1_xb,b2_xb,b3_xb,ar1_xb,ar2_xb,af1_xb,af2_xb,af3_xb,br1_xb,br2_xb,bf1_xb,bf2_xb,bf3_xb}
C {lab_pin.sym} 450 -160 0 1 {name=l20 lab=a1_xb,a2_xb,b1_xb,b2_xb,b3_xb,ar1_xb,ar2_xb,af1_xb,af2_xb,af3_xb,br1_xb,br2_xb,bf1_xb,bf2_xb,bf3_xb}
C {lab_pin.sym} 380 -220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -190 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 380 -130 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 380 -100 0 0 {name=l24 lab=vss}
T {0.5u/1u: minimum-ratio latch gate} 380 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -190 0 0 {name=Mfp[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -130 0 0 {name=Mfn[14:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 -190 520 -130 {lab=a1_xb,a2_xb,b1_xb,b2_xb,b3_xb,ar1_xb,ar2_xb,af1_xb,af2_xb,af3_xb,br1_xb,br2_xb,bf1_xb,bf2_xb,bf3_xb}
N 560 -160 700 -160 {lab=a1_fb,a2_fb,b1_fb,b2_fb,b3_fb,ar1_fb,ar2_fb,af1_fb,af2_fb,af3_fb,br1_fb,br2_fb,bf1_fb,bf2_fb,bf3_fb}
C {lab_pin.sym} 700 -160 0 1 {name=l25 lab=a1_fb,a2_fb,b1_fb,b2_fb,b3_fb,ar1_fb,ar2_fb,af1_fb,af2_fb,af3_fb,br1_fb,br2_fb,bf1_fb,bf2_fb,bf3_fb}
C {lab_pin.sym} 560 -220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 560 -190 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 560 -130 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l29 lab=vss}
T {0.3u/0.5u: weak feedback inverter} 560 -80 0 0 0.15 0.15 {}
T {FEEDBACK GATES} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 80 0 0 {name=Mtfn[14:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 80 0 0 {name=Mtfp[14:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 380 50 500 50 {lab=a1_fb,a2_fb,b1_fb,b2_fb,b3_fb,ar1_fb,ar2_fb,af1_fb,af2_fb,af3_fb,br1_fb,br2_fb,bf1_fb,bf2_fb,bf3_fb}
C {lab_pin.sym} 380 50 0 0 {name=l30 lab=a1_fb,a2_fb,b1_fb,b2_fb,b3_fb,ar1_fb,ar2_fb,af1_fb,af2_fb,af3_fb,br1_fb,br2_fb,bf1_fb,bf2_fb,bf3_fb}
N 380 110 500 110 {lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} 500 110 0 1 {name=l31 lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} 340 80 0 0 {name=l32 lab=ck2,ck2b,ck2b,ck2,ck2b,ck4,ck4b,ck4b,ck4,ck4b,ck4,ck4b,ck4b,ck4,ck4b}
C {lab_pin.sym} 460 80 0 0 {name=l33 lab=ck2b,ck2,ck2,ck2b,ck2,ck4b,ck4,ck4,ck4b,ck4,ck4b,ck4,ck4,ck4b,ck4}
C {lab_pin.sym} 380 80 2 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 80 2 0 {name=l35 lab=vdd}
T {0.3u/0.5u: the input gate overrides it} 380 140 0 0 0.15 0.15 {}
T {OUTPUTS: each word bit through an inverter to the read FIFO} 900 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -190 0 0 {name=Ioqp[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -130 0 0 {name=Ioqn[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -190 940 -130 {lab=ar2_xb,br2_xb,af3_xb,bf3_xb}
C {lab_pin.sym} 940 -160 0 0 {name=l36 lab=ar2_xb,br2_xb,af3_xb,bf3_xb}
N 980 -160 1100 -160 {lab=q3,q2,q1,q0}
C {lab_pin.sym} 1100 -160 0 1 {name=l37 lab=q3,q2,q1,q0}
C {lab_pin.sym} 980 -220 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 980 -190 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 980 -130 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l41 lab=vss}
T {1u/2u: drives the read FIFO input} 980 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 -300 0 0 {name=l42 lab=q3}
C {lab_pin.sym} 1400 -200 0 0 {name=l43 lab=q2}
C {lab_pin.sym} 1400 -100 0 0 {name=l44 lab=q1}
C {lab_pin.sym} 1400 0 0 0 {name=l45 lab=q0}
T {ESTIMATED WIRE LOADS} -100 240 0 0 0.2 0.2 {}
C {capa.sym} -60 320 0 0 {name=Cwire_x[14:0] m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -60 290 0 0 {name=w1 lab=a1_x,a2_x,b1_x,b2_x,b3_x,ar1_x,ar2_x,af1_x,af2_x,af3_x,br1_x,br2_x,bf1_x,bf2_x,bf3_x}
C {lab_pin.sym} -60 350 0 0 {name=w2 lab=vss}
C {capa.sym} 140 320 0 0 {name=Cwire_xb[14:0] m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 140 290 0 0 {name=w3 lab=a1_xb,a2_xb,b1_xb,b2_xb,b3_xb,ar1_xb,ar2_xb,af1_xb,af2_xb,af3_xb,br1_xb,br2_xb,bf1_xb,bf2_xb,bf3_xb}
C {lab_pin.sym} 140 350 0 0 {name=w4 lab=vss}
C {capa.sym} 340 320 0 0 {name=Cwire_q[3:0] m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 340 290 0 0 {name=w5 lab=q3,q2,q1,q0}
C {lab_pin.sym} 340 350 0 0 {name=w6 lab=vss}
C {capa.sym} 540 320 0 0 {name=Cwire_clock[4:0] m=1 value=3f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 540 290 0 0 {name=w7 lab=d,ck2,ck4,ck2b,ck4b}
C {lab_pin.sym} 540 350 0 0 {name=w8 lab=vss}
