v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -900 0 0 {name=p1 lab=d0}
C {ipin.sym} -200 -860 0 0 {name=p2 lab=d1}
C {ipin.sym} -200 -820 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 -780 0 0 {name=p4 lab=ckb}
C {opin.sym} -200 -740 0 0 {name=p5 lab=q}
C {iopin.sym} -200 -700 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 -660 0 0 {name=p7 lab=vss}
T {2:1 serialiser stage: flip-flops on ck rise, d1 half-cycle latch, ck-selected mux} -200 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Mck1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -870 0 0 {name=l1 lab=ckn}
C {lab_pin.sym} 380 -900 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 420 -930 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -900 0 0 {name=l4 lab=vdd}
T {W 1u/0.5u: light load on the bench clock line} 460 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=Mck1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l5 lab=ckn}
C {lab_pin.sym} 380 -700 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 420 -670 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l8 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 460 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=Mck2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l9 lab=ci}
C {lab_pin.sym} 380 -500 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 420 -530 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -500 0 0 {name=l12 lab=vdd}
T {W 3u/1.5u: drives 9u of TG gates in 30 ps} 460 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mck2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=ci}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vss}
T {W 1.5u: NMOS of the same inverter, edges balanced} 460 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=Mcb1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l17 lab=ckbn}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vdd}
T {W 1u/0.5u: same as the ck path for skew} 460 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mcb1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=ckbn}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 460 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mcb2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=cbi}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=ckbn}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
T {W 3u/1.5u: same load as ci} 460 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=Mcb2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l29 lab=cbi}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=ckbn}
C {lab_pin.sym} 420 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=vss}
T {W 1.5u: NMOS of the same inverter, edges balanced} 460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -900 0 0 {name=Mtm0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -930 0 0 {name=l33 lab=m0}
C {lab_pin.sym} 900 -900 0 0 {name=l34 lab=cbi}
C {lab_pin.sym} 940 -870 0 0 {name=l35 lab=d0}
C {lab_pin.sym} 940 -900 0 0 {name=l36 lab=vss}
T {TG 0.5u/1u: master input, open while ck low} 980 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -700 0 0 {name=Mtm0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -670 0 0 {name=l37 lab=m0}
C {lab_pin.sym} 900 -700 0 0 {name=l38 lab=ci}
C {lab_pin.sym} 940 -730 0 0 {name=l39 lab=d0}
C {lab_pin.sym} 940 -700 0 0 {name=l40 lab=vdd}
T {W 1u: PMOS of the same gate, passes the high level} 980 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=Mim0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -470 0 0 {name=l41 lab=mb0}
C {lab_pin.sym} 900 -500 0 0 {name=l42 lab=m0}
C {lab_pin.sym} 940 -530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 940 -500 0 0 {name=l44 lab=vdd}
T {W 1u/0.5u: master stage, fanout 2} 980 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -300 0 0 {name=Mim0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -330 0 0 {name=l45 lab=mb0}
C {lab_pin.sym} 900 -300 0 0 {name=l46 lab=m0}
C {lab_pin.sym} 940 -270 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 940 -300 0 0 {name=l48 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 980 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=Mfm0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -70 0 0 {name=l49 lab=mf0}
C {lab_pin.sym} 900 -100 0 0 {name=l50 lab=mb0}
C {lab_pin.sym} 940 -130 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 940 -100 0 0 {name=l52 lab=vdd}
T {W 0.3u/0.15u: weak keeper, gated so no fight} 980 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 100 0 0 {name=Mfm0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 70 0 0 {name=l53 lab=mf0}
C {lab_pin.sym} 900 100 0 0 {name=l54 lab=mb0}
C {lab_pin.sym} 940 130 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l56 lab=vss}
T {W 0.15u: NMOS of the same inverter, edges balanced} 980 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=Mkm0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l57 lab=m0}
C {lab_pin.sym} 900 300 0 0 {name=l58 lab=ci}
C {lab_pin.sym} 940 330 0 0 {name=l59 lab=mf0}
C {lab_pin.sym} 940 300 0 0 {name=l60 lab=vss}
T {TG 0.3u: keeper gate, conducts while ck high} 980 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=Mkm0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 530 0 0 {name=l61 lab=m0}
C {lab_pin.sym} 900 500 0 0 {name=l62 lab=cbi}
C {lab_pin.sym} 940 470 0 0 {name=l63 lab=mf0}
C {lab_pin.sym} 940 500 0 0 {name=l64 lab=vdd}
T {W 0.3u: PMOS of the same gate, passes the high level} 980 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=Mts0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 670 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 900 700 0 0 {name=l66 lab=ci}
C {lab_pin.sym} 940 730 0 0 {name=l67 lab=mb0}
C {lab_pin.sym} 940 700 0 0 {name=l68 lab=vss}
T {TG 0.5u/1u: slave input, open while ck high} 980 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 900 0 0 {name=Mts0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 930 0 0 {name=l69 lab=s0}
C {lab_pin.sym} 900 900 0 0 {name=l70 lab=cbi}
C {lab_pin.sym} 940 870 0 0 {name=l71 lab=mb0}
C {lab_pin.sym} 940 900 0 0 {name=l72 lab=vdd}
T {W 1u: PMOS of the same gate, passes the high level} 980 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -900 0 0 {name=Mis0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -870 0 0 {name=l73 lab=q0}
C {lab_pin.sym} 1420 -900 0 0 {name=l74 lab=s0}
C {lab_pin.sym} 1460 -930 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1460 -900 0 0 {name=l76 lab=vdd}
T {W 1u/0.5u: slave output, drives latch or mux inverter} 1500 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -700 0 0 {name=Mis0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -730 0 0 {name=l77 lab=q0}
C {lab_pin.sym} 1420 -700 0 0 {name=l78 lab=s0}
C {lab_pin.sym} 1460 -670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1460 -700 0 0 {name=l80 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 1500 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -500 0 0 {name=Mfs0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -470 0 0 {name=l81 lab=qf0}
C {lab_pin.sym} 1420 -500 0 0 {name=l82 lab=q0}
C {lab_pin.sym} 1460 -530 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 -500 0 0 {name=l84 lab=vdd}
T {W 0.3u/0.15u: weak keeper} 1500 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -300 0 0 {name=Mfs0n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -330 0 0 {name=l85 lab=qf0}
C {lab_pin.sym} 1420 -300 0 0 {name=l86 lab=q0}
C {lab_pin.sym} 1460 -270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1460 -300 0 0 {name=l88 lab=vss}
T {W 0.15u: NMOS of the same inverter, edges balanced} 1500 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -100 0 0 {name=Mks0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -130 0 0 {name=l89 lab=s0}
C {lab_pin.sym} 1420 -100 0 0 {name=l90 lab=cbi}
C {lab_pin.sym} 1460 -70 0 0 {name=l91 lab=qf0}
C {lab_pin.sym} 1460 -100 0 0 {name=l92 lab=vss}
T {TG 0.3u: keeper gate, conducts while ck low} 1500 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 100 0 0 {name=Mks0p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 130 0 0 {name=l93 lab=s0}
C {lab_pin.sym} 1420 100 0 0 {name=l94 lab=ci}
C {lab_pin.sym} 1460 70 0 0 {name=l95 lab=qf0}
C {lab_pin.sym} 1460 100 0 0 {name=l96 lab=vdd}
T {W 0.3u: PMOS of the same gate, passes the high level} 1500 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -900 0 0 {name=Mtm1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -930 0 0 {name=l97 lab=m1}
C {lab_pin.sym} 1940 -900 0 0 {name=l98 lab=cbi}
C {lab_pin.sym} 1980 -870 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 1980 -900 0 0 {name=l100 lab=vss}
T {TG 0.5u/1u: master input, open while ck low} 2020 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -700 0 0 {name=Mtm1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -670 0 0 {name=l101 lab=m1}
C {lab_pin.sym} 1940 -700 0 0 {name=l102 lab=ci}
C {lab_pin.sym} 1980 -730 0 0 {name=l103 lab=d1}
C {lab_pin.sym} 1980 -700 0 0 {name=l104 lab=vdd}
T {W 1u: PMOS of the same gate, passes the high level} 2020 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -500 0 0 {name=Mim1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -470 0 0 {name=l105 lab=mb1}
C {lab_pin.sym} 1940 -500 0 0 {name=l106 lab=m1}
C {lab_pin.sym} 1980 -530 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l108 lab=vdd}
T {W 1u/0.5u: master stage, fanout 2} 2020 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -300 0 0 {name=Mim1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 0 {name=l109 lab=mb1}
C {lab_pin.sym} 1940 -300 0 0 {name=l110 lab=m1}
C {lab_pin.sym} 1980 -270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1980 -300 0 0 {name=l112 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 2020 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -100 0 0 {name=Mfm1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -70 0 0 {name=l113 lab=mf1}
C {lab_pin.sym} 1940 -100 0 0 {name=l114 lab=mb1}
C {lab_pin.sym} 1980 -130 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l116 lab=vdd}
T {W 0.3u/0.15u: weak keeper, gated so no fight} 2020 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 100 0 0 {name=Mfm1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 70 0 0 {name=l117 lab=mf1}
C {lab_pin.sym} 1940 100 0 0 {name=l118 lab=mb1}
C {lab_pin.sym} 1980 130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l120 lab=vss}
T {W 0.15u: NMOS of the same inverter, edges balanced} 2020 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 300 0 0 {name=Mkm1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 270 0 0 {name=l121 lab=m1}
C {lab_pin.sym} 1940 300 0 0 {name=l122 lab=ci}
C {lab_pin.sym} 1980 330 0 0 {name=l123 lab=mf1}
C {lab_pin.sym} 1980 300 0 0 {name=l124 lab=vss}
T {TG 0.3u: keeper gate, conducts while ck high} 2020 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 500 0 0 {name=Mkm1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 530 0 0 {name=l125 lab=m1}
C {lab_pin.sym} 1940 500 0 0 {name=l126 lab=cbi}
C {lab_pin.sym} 1980 470 0 0 {name=l127 lab=mf1}
C {lab_pin.sym} 1980 500 0 0 {name=l128 lab=vdd}
T {W 0.3u: PMOS of the same gate, passes the high level} 2020 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 700 0 0 {name=Mts1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 670 0 0 {name=l129 lab=s1}
C {lab_pin.sym} 1940 700 0 0 {name=l130 lab=ci}
C {lab_pin.sym} 1980 730 0 0 {name=l131 lab=mb1}
C {lab_pin.sym} 1980 700 0 0 {name=l132 lab=vss}
T {TG 0.5u/1u: slave input, open while ck high} 2020 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 900 0 0 {name=Mts1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 930 0 0 {name=l133 lab=s1}
C {lab_pin.sym} 1940 900 0 0 {name=l134 lab=cbi}
C {lab_pin.sym} 1980 870 0 0 {name=l135 lab=mb1}
C {lab_pin.sym} 1980 900 0 0 {name=l136 lab=vdd}
T {W 1u: PMOS of the same gate, passes the high level} 2020 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -900 0 0 {name=Mis1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -870 0 0 {name=l137 lab=q1}
C {lab_pin.sym} 2460 -900 0 0 {name=l138 lab=s1}
C {lab_pin.sym} 2500 -930 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2500 -900 0 0 {name=l140 lab=vdd}
T {W 1u/0.5u: slave output, drives latch or mux inverter} 2540 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -700 0 0 {name=Mis1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -730 0 0 {name=l141 lab=q1}
C {lab_pin.sym} 2460 -700 0 0 {name=l142 lab=s1}
C {lab_pin.sym} 2500 -670 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2500 -700 0 0 {name=l144 lab=vss}
T {W 0.5u: NMOS of the same inverter, edges balanced} 2540 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -500 0 0 {name=Mfs1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -470 0 0 {name=l145 lab=qf1}
C {lab_pin.sym} 2460 -500 0 0 {name=l146 lab=q1}
C {lab_pin.sym} 2500 -530 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 2500 -500 0 0 {name=l148 lab=vdd}
T {W 0.3u/0.15u: weak keeper} 2540 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -300 0 0 {name=Mfs1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=l149 lab=qf1}
C {lab_pin.sym} 2460 -300 0 0 {name=l150 lab=q1}
C {lab_pin.sym} 2500 -270 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2500 -300 0 0 {name=l152 lab=vss}
T {W 0.15u: NMOS of the same inverter, edges balanced} 2540 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -100 0 0 {name=Mks1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 2460 -100 0 0 {name=l154 lab=cbi}
C {lab_pin.sym} 2500 -70 0 0 {name=l155 lab=qf1}
C {lab_pin.sym} 2500 -100 0 0 {name=l156 lab=vss}
T {TG 0.3u: keeper gate, conducts while ck low} 2540 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 100 0 0 {name=Mks1p l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 130 0 0 {name=l157 lab=s1}
C {lab_pin.sym} 2460 100 0 0 {name=l158 lab=ci}
C {lab_pin.sym} 2500 70 0 0 {name=l159 lab=qf1}
C {lab_pin.sym} 2500 100 0 0 {name=l160 lab=vdd}
T {W 0.3u: PMOS of the same gate, passes the high level} 2540 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -900 0 0 {name=Mtln l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 0 {name=l161 lab=l}
C {lab_pin.sym} 2980 -900 0 0 {name=l162 lab=cbi}
C {lab_pin.sym} 3020 -870 0 0 {name=l163 lab=q1}
C {lab_pin.sym} 3020 -900 0 0 {name=l164 lab=vss}
T {TG 0.5u/1u: half-cycle latch, open while ck low} 3060 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=Mtlp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 0 {name=l165 lab=l}
C {lab_pin.sym} 2980 -700 0 0 {name=l166 lab=ci}
C {lab_pin.sym} 3020 -730 0 0 {name=l167 lab=q1}
C {lab_pin.sym} 3020 -700 0 0 {name=l168 lab=vdd}
T {W 1u: PMOS of the same gate, passes the high level} 3060 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=Milp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -470 0 0 {name=l169 lab=lb}
C {lab_pin.sym} 2980 -500 0 0 {name=l170 lab=l}
C {lab_pin.sym} 3020 -530 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 3020 -500 0 0 {name=l172 lab=vdd}
T {W 2u/1u: drives the mux TG and output gate} 3060 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=Miln l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l173 lab=lb}
C {lab_pin.sym} 2980 -300 0 0 {name=l174 lab=l}
C {lab_pin.sym} 3020 -270 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 3020 -300 0 0 {name=l176 lab=vss}
T {W 1u: NMOS of the same inverter, edges balanced} 3060 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=Mflp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 0 {name=l177 lab=lf}
C {lab_pin.sym} 2980 -100 0 0 {name=l178 lab=lb}
C {lab_pin.sym} 3020 -130 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3020 -100 0 0 {name=l180 lab=vdd}
T {W 0.3u/0.15u: weak keeper} 3060 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=Mfln l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 0 {name=l181 lab=lf}
C {lab_pin.sym} 2980 100 0 0 {name=l182 lab=lb}
C {lab_pin.sym} 3020 130 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 3020 100 0 0 {name=l184 lab=vss}
T {W 0.15u: NMOS of the same inverter, edges balanced} 3060 90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=Mkln l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l185 lab=l}
C {lab_pin.sym} 2980 300 0 0 {name=l186 lab=ci}
C {lab_pin.sym} 3020 330 0 0 {name=l187 lab=lf}
C {lab_pin.sym} 3020 300 0 0 {name=l188 lab=vss}
T {TG 0.3u: keeper gate, conducts while ck high} 3060 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=Mklp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=l189 lab=l}
C {lab_pin.sym} 2980 500 0 0 {name=l190 lab=cbi}
C {lab_pin.sym} 3020 470 0 0 {name=l191 lab=lf}
C {lab_pin.sym} 3020 500 0 0 {name=l192 lab=vdd}
T {W 0.3u: PMOS of the same gate, passes the high level} 3060 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=Miqp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 730 0 0 {name=l193 lab=q0b}
C {lab_pin.sym} 2980 700 0 0 {name=l194 lab=q0}
C {lab_pin.sym} 3020 670 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3020 700 0 0 {name=l196 lab=vdd}
T {W 2u/1u: matches the latch output inverter} 3060 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=Miqn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l197 lab=q0b}
C {lab_pin.sym} 2980 900 0 0 {name=l198 lab=q0}
C {lab_pin.sym} 3020 930 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 3020 900 0 0 {name=l200 lab=vss}
T {W 1u: NMOS of the same inverter, edges balanced} 3060 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -900 0 0 {name=Mman l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -930 0 0 {name=l201 lab=mx}
C {lab_pin.sym} 3500 -900 0 0 {name=l202 lab=cbi}
C {lab_pin.sym} 3540 -870 0 0 {name=l203 lab=q0b}
C {lab_pin.sym} 3540 -900 0 0 {name=l204 lab=vss}
T {TG 1.5u/3u: d0 path while ck low, 15u output gate in 25 ps} 3580 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -700 0 0 {name=Mmap l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -670 0 0 {name=l205 lab=mx}
C {lab_pin.sym} 3500 -700 0 0 {name=l206 lab=ci}
C {lab_pin.sym} 3540 -730 0 0 {name=l207 lab=q0b}
C {lab_pin.sym} 3540 -700 0 0 {name=l208 lab=vdd}
T {W 3u: PMOS of the same gate, passes the high level} 3580 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -500 0 0 {name=Mmbn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -530 0 0 {name=l209 lab=mx}
C {lab_pin.sym} 3500 -500 0 0 {name=l210 lab=ci}
C {lab_pin.sym} 3540 -470 0 0 {name=l211 lab=lb}
C {lab_pin.sym} 3540 -500 0 0 {name=l212 lab=vss}
T {TG 1.5u/3u: d1 path while ck high} 3580 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -300 0 0 {name=Mmbp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -270 0 0 {name=l213 lab=mx}
C {lab_pin.sym} 3500 -300 0 0 {name=l214 lab=cbi}
C {lab_pin.sym} 3540 -330 0 0 {name=l215 lab=lb}
C {lab_pin.sym} 3540 -300 0 0 {name=l216 lab=vdd}
T {W 3u: PMOS of the same gate, passes the high level} 3580 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -100 0 0 {name=Mop l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -70 0 0 {name=l217 lab=q}
C {lab_pin.sym} 3500 -100 0 0 {name=l218 lab=mx}
C {lab_pin.sym} 3540 -130 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 3540 -100 0 0 {name=l220 lab=vdd}
T {W 10u/5u: drives six pre-driver inputs (about 90 fF) in 40 ps} 3580 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 100 0 0 {name=Mon l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 70 0 0 {name=l221 lab=q}
C {lab_pin.sym} 3500 100 0 0 {name=l222 lab=mx}
C {lab_pin.sym} 3540 130 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3540 100 0 0 {name=l224 lab=vss}
T {W 5u: NMOS of the same inverter, edges balanced} 3580 90 0 0 0.15 0.15 {}
C {capa.sym} 4040 -900 0 0 {name=Cwire1 m=1 value=3f}
C {lab_pin.sym} 4040 -930 0 0 {name=l225 lab=ci}
C {lab_pin.sym} 4040 -870 0 0 {name=l226 lab=vss}
T {estimated wire load} 4100 -910 0 0 0.15 0.15 {}
C {capa.sym} 4040 -700 0 0 {name=Cwire2 m=1 value=3f}
C {lab_pin.sym} 4040 -730 0 0 {name=l227 lab=cbi}
C {lab_pin.sym} 4040 -670 0 0 {name=l228 lab=vss}
T {estimated wire load} 4100 -710 0 0 0.15 0.15 {}
C {capa.sym} 4040 -500 0 0 {name=Cwire3 m=1 value=1f}
C {lab_pin.sym} 4040 -530 0 0 {name=l229 lab=ckn}
C {lab_pin.sym} 4040 -470 0 0 {name=l230 lab=vss}
T {estimated wire load} 4100 -510 0 0 0.15 0.15 {}
C {capa.sym} 4040 -300 0 0 {name=Cwire4 m=1 value=1f}
C {lab_pin.sym} 4040 -330 0 0 {name=l231 lab=ckbn}
C {lab_pin.sym} 4040 -270 0 0 {name=l232 lab=vss}
T {estimated wire load} 4100 -310 0 0 0.15 0.15 {}
C {capa.sym} 4040 -100 0 0 {name=Cwire5 m=1 value=1f}
C {lab_pin.sym} 4040 -130 0 0 {name=l233 lab=m0}
C {lab_pin.sym} 4040 -70 0 0 {name=l234 lab=vss}
T {estimated wire load} 4100 -110 0 0 0.15 0.15 {}
C {capa.sym} 4040 100 0 0 {name=Cwire6 m=1 value=1f}
C {lab_pin.sym} 4040 70 0 0 {name=l235 lab=m1}
C {lab_pin.sym} 4040 130 0 0 {name=l236 lab=vss}
T {estimated wire load} 4100 90 0 0 0.15 0.15 {}
C {capa.sym} 4040 300 0 0 {name=Cwire7 m=1 value=1f}
C {lab_pin.sym} 4040 270 0 0 {name=l237 lab=s0}
C {lab_pin.sym} 4040 330 0 0 {name=l238 lab=vss}
T {estimated wire load} 4100 290 0 0 0.15 0.15 {}
C {capa.sym} 4040 500 0 0 {name=Cwire8 m=1 value=1f}
C {lab_pin.sym} 4040 470 0 0 {name=l239 lab=s1}
C {lab_pin.sym} 4040 530 0 0 {name=l240 lab=vss}
T {estimated wire load} 4100 490 0 0 0.15 0.15 {}
C {capa.sym} 4040 700 0 0 {name=Cwire9 m=1 value=1f}
C {lab_pin.sym} 4040 670 0 0 {name=l241 lab=l}
C {lab_pin.sym} 4040 730 0 0 {name=l242 lab=vss}
T {estimated wire load} 4100 690 0 0 0.15 0.15 {}
C {capa.sym} 4040 900 0 0 {name=Cwire10 m=1 value=2f}
C {lab_pin.sym} 4040 870 0 0 {name=l243 lab=mx}
C {lab_pin.sym} 4040 930 0 0 {name=l244 lab=vss}
T {estimated wire load} 4100 890 0 0 0.15 0.15 {}
C {capa.sym} 4560 -900 0 0 {name=Cwire11 m=1 value=4f}
C {lab_pin.sym} 4560 -930 0 0 {name=l245 lab=q}
C {lab_pin.sym} 4560 -870 0 0 {name=l246 lab=vss}
T {estimated wire load} 4620 -910 0 0 0.15 0.15 {}
