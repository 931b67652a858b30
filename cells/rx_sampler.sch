v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 60 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 120 0 0 {name=p3 lab=clk}
C {opin.sym} -200 180 0 0 {name=p4 lab=outp}
C {opin.sym} -200 240 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mtail l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W 6u: moderate tail keeps the pair in saturation longer, integration gain against latch offset} 460 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Minp l=0.2u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=da}
C {lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 28u L 0.2u: 5.6 um2 for 1.6 mV Vt sigma, high gm/I for integration gain} 820 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=Minn l=0.2u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 sig_type=std_logic lab=db}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W 28u L 0.2u: matched to Minp} 1180 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=Mla l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1500 30 0 1 {name=l15 sig_type=std_logic lab=da}
C {lab_pin.sym} 1500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 8u L 0.25u: 2 um2, latch offset 2.8 mV per device before integration gain} 1540 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=Mlb l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 0 0 0 {name=l18 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1860 30 0 1 {name=l19 sig_type=std_logic lab=db}
C {lab_pin.sym} 1860 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 8u L 0.25u: matched to Mla} 1900 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=Mpa l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2220 30 0 1 {name=l23 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W 3u: PMOS latch, restores xa/xb to full swing} 2260 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=Mpb l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2580 30 0 1 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {W 3u: matched to Mpa} 2620 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 0 0 0 {name=Mra l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2940 30 0 1 {name=l31 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2940 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W 1.5u: precharge xa within the 625 ps low phase} 2980 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mrb l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W 1.5u: precharge xb} 460 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=Mrc l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 780 230 0 1 {name=l39 sig_type=std_logic lab=da}
C {lab_pin.sym} 780 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W 1.5u: precharge da, larger pair drain than before} 820 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=Mrd l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 200 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1140 230 0 1 {name=l43 sig_type=std_logic lab=db}
C {lab_pin.sym} 1140 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {W 1.5u: precharge db} 1180 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 200 0 0 {name=Msrp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 200 0 0 {name=l46 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1500 230 0 1 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1500 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {W 2u: pulls the output up; larger adds state-dependent load on xa (hysteresis)} 1540 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 200 0 0 {name=Msrp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 170 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1860 230 0 1 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1860 200 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W 2u: holds the stored bit} 1900 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=Msrp3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2180 200 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2220 230 0 1 {name=l55 sig_type=std_logic lab=srp}
C {lab_pin.sym} 2220 200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W 2u: feedback, top of the stack} 2260 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 200 0 0 {name=Msrp4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 170 0 1 {name=l57 sig_type=std_logic lab=srp}
C {lab_pin.sym} 2540 200 0 0 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2580 230 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W 2u: bottom of the stack, on xa/xb} 2620 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 200 0 0 {name=Msrn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 170 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 200 0 0 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2940 230 0 1 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2940 200 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {W 2u: pulls the output up; larger adds state-dependent load on xa (hysteresis)} 2980 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=Msrn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 430 0 1 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W 2u: holds the stored bit} 460 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 400 0 0 {name=Msrn3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 740 400 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 780 430 0 1 {name=l71 sig_type=std_logic lab=srn}
C {lab_pin.sym} 780 400 0 1 {name=l72 sig_type=std_logic lab=vss}
T {W 2u: feedback, top of the stack} 820 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=Msrn4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l73 sig_type=std_logic lab=srn}
C {lab_pin.sym} 1100 400 0 0 {name=l74 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1140 430 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W 2u: bottom of the stack, on xa/xb} 1180 440 0 0 0.16 0.16 {}
C {capa.sym} 1480 400 0 0 {name=Cwire_xa m=1 value=2f}
C {lab_pin.sym} 1480 370 0 1 {name=l77 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1480 430 0 1 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 440 0 0 0.16 0.16 {}
C {capa.sym} 1840 400 0 0 {name=Cwire_xb m=1 value=2f}
C {lab_pin.sym} 1840 370 0 1 {name=l79 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1840 430 0 1 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 1880 440 0 0 0.16 0.16 {}
C {capa.sym} 2200 400 0 0 {name=Cwire_da m=1 value=1f}
C {lab_pin.sym} 2200 370 0 1 {name=l81 sig_type=std_logic lab=da}
C {lab_pin.sym} 2200 430 0 1 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 440 0 0 0.16 0.16 {}
C {capa.sym} 2560 400 0 0 {name=Cwire_db m=1 value=1f}
C {lab_pin.sym} 2560 370 0 1 {name=l83 sig_type=std_logic lab=db}
C {lab_pin.sym} 2560 430 0 1 {name=l84 sig_type=std_logic lab=vss}
T {estimated wire load} 2600 440 0 0 0.16 0.16 {}
C {capa.sym} 2920 400 0 0 {name=Cwire_tail m=1 value=1f}
C {lab_pin.sym} 2920 370 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2920 430 0 1 {name=l86 sig_type=std_logic lab=vss}
T {estimated wire load} 2960 440 0 0 0.16 0.16 {}
C {capa.sym} 400 600 0 0 {name=Cwire_outp m=1 value=3f}
C {lab_pin.sym} 400 570 0 1 {name=l87 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 630 0 1 {name=l88 sig_type=std_logic lab=vss}
T {estimated wire load} 440 640 0 0 0.16 0.16 {}
C {capa.sym} 760 600 0 0 {name=Cwire_outn m=1 value=3f}
C {lab_pin.sym} 760 570 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 760 630 0 1 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 800 640 0 0 0.16 0.16 {}
C {capa.sym} 1120 600 0 0 {name=Cwire_clk m=1 value=3f}
C {lab_pin.sym} 1120 570 0 1 {name=l91 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 630 0 1 {name=l92 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 640 0 0 0.16 0.16 {}
