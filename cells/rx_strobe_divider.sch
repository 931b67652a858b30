v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk_rise}
C {ipin.sym} -200 60 0 0 {name=p2 lab=clk_fall}
C {ipin.sym} -200 120 0 0 {name=p3 lab=rst}
C {opin.sym} -200 180 0 0 {name=p4 lab=ck2_rise}
C {opin.sym} -200 240 0 0 {name=p5 lab=ck4_rise}
C {opin.sym} -200 300 0 0 {name=p6 lab=ck2_fall}
C {opin.sym} -200 360 0 0 {name=p7 lab=ck4_fall}
C {iopin.sym} -200 420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 480 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Irstp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=Irstn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W 0.5u/1u: static reset complement} 820 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=r2_icp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l10 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=r2_icn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 1500 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W 0.5u/1u: local clock complement} 1540 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=r2m_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l17 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 1820 0 0 0 {name=l18 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 1860 30 0 1 {name=l19 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 1860 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 1900 40 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=r2m_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 2180 0 0 0 {name=l22 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 2220 30 0 1 {name=l23 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 2220 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=r2m_gpa l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 0 0 0 {name=l26 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 2580 30 0 1 {name=l27 sig_type=std_logic lab=r2m_g_mid}
C {lab_pin.sym} 2580 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 0 0 0 {name=r2m_gpb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -30 0 1 {name=l29 sig_type=std_logic lab=r2m_g_mid}
C {lab_pin.sym} 2900 0 0 0 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2940 30 0 1 {name=l31 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 2940 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=r2m_gna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 460 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 0 {name=r2m_gnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 170 0 1 {name=l37 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 740 200 0 0 {name=l38 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 820 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=r2m_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 200 0 0 {name=l42 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 1140 230 0 1 {name=l43 sig_type=std_logic lab=r2m_fb}
C {lab_pin.sym} 1140 200 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=r2m_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l45 sig_type=std_logic lab=r2m_fb}
C {lab_pin.sym} 1460 200 0 0 {name=l46 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 1500 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 1540 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 200 0 0 {name=r2m_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 170 0 1 {name=l49 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 1820 200 0 0 {name=l50 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 1860 230 0 1 {name=l51 sig_type=std_logic lab=r2m_fb}
C {lab_pin.sym} 1860 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 1900 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=r2m_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l53 sig_type=std_logic lab=r2m_fb}
C {lab_pin.sym} 2180 200 0 0 {name=l54 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 2220 230 0 1 {name=l55 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 2220 200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {capa.sym} 2560 200 0 0 {name=Cwire_r2m_x m=1 value=1f}
C {lab_pin.sym} 2560 170 0 1 {name=l57 sig_type=std_logic lab=r2m_x}
C {lab_pin.sym} 2560 230 0 1 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 2600 240 0 0 0.16 0.16 {}
C {capa.sym} 2920 200 0 0 {name=Cwire_r2m_xb m=1 value=1f}
C {lab_pin.sym} 2920 170 0 1 {name=l59 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 2920 230 0 1 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 2960 240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=r2s_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l61 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 380 400 0 0 {name=l62 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 420 430 0 1 {name=l63 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 420 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 460 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=r2s_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l65 sig_type=std_logic lab=r2m_xb}
C {lab_pin.sym} 740 400 0 0 {name=l66 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 780 430 0 1 {name=l67 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 780 400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=r2s_gpa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 370 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 400 0 0 {name=l70 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 1140 430 0 1 {name=l71 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1140 400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 400 0 0 {name=r2s_gpb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 400 0 0 {name=l74 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1500 430 0 1 {name=l75 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1500 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 400 0 0 {name=r2s_gna l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 370 0 1 {name=l77 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1820 400 0 0 {name=l78 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 1860 430 0 1 {name=l79 sig_type=std_logic lab=r2s_g_mid}
C {lab_pin.sym} 1860 400 0 1 {name=l80 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 1900 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=r2s_gnb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l81 sig_type=std_logic lab=r2s_g_mid}
C {lab_pin.sym} 2180 400 0 0 {name=l82 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2260 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 400 0 0 {name=r2s_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 370 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 400 0 0 {name=l86 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2580 430 0 1 {name=l87 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 2580 400 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 400 0 0 {name=r2s_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 370 0 1 {name=l89 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 2900 400 0 0 {name=l90 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2940 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 2980 440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=r2s_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l93 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 380 600 0 0 {name=l94 sig_type=std_logic lab=r2_cb}
C {lab_pin.sym} 420 630 0 1 {name=l95 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 420 600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 460 640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 600 0 0 {name=r2s_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l97 sig_type=std_logic lab=r2s_fb}
C {lab_pin.sym} 740 600 0 0 {name=l98 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 780 630 0 1 {name=l99 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 780 600 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {capa.sym} 1120 600 0 0 {name=Cwire_r2s_x m=1 value=1f}
C {lab_pin.sym} 1120 570 0 1 {name=l101 sig_type=std_logic lab=r2s_x}
C {lab_pin.sym} 1120 630 0 1 {name=l102 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 640 0 0 0.16 0.16 {}
C {capa.sym} 1480 600 0 0 {name=Cwire_r2s_xb m=1 value=1f}
C {lab_pin.sym} 1480 570 0 1 {name=l103 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1480 630 0 1 {name=l104 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 600 0 0 {name=r4_icp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 570 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 600 0 0 {name=l106 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1860 630 0 1 {name=l107 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 1860 600 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=r4_icn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l109 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 2180 600 0 0 {name=l110 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2220 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {W 0.5u/1u: local clock complement} 2260 640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 600 0 0 {name=r4m_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 570 0 1 {name=l113 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 2540 600 0 0 {name=l114 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 2580 630 0 1 {name=l115 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 2580 600 0 1 {name=l116 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 2620 640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 600 0 0 {name=r4m_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 570 0 1 {name=l117 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 2900 600 0 0 {name=l118 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2940 630 0 1 {name=l119 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 2940 600 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=r4m_gpa l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l122 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 420 830 0 1 {name=l123 sig_type=std_logic lab=r4m_g_mid}
C {lab_pin.sym} 420 800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 800 0 0 {name=r4m_gpb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l125 sig_type=std_logic lab=r4m_g_mid}
C {lab_pin.sym} 740 800 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 830 0 1 {name=l127 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 780 800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=r4m_gna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l129 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 1100 800 0 0 {name=l130 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 1140 830 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 1 {name=l132 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 1180 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=r4m_gnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l133 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 1460 800 0 0 {name=l134 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1500 830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 800 0 1 {name=l136 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 1540 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 800 0 0 {name=r4m_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 770 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 0 0 {name=l138 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 1860 830 0 1 {name=l139 sig_type=std_logic lab=r4m_fb}
C {lab_pin.sym} 1860 800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=r4m_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l141 sig_type=std_logic lab=r4m_fb}
C {lab_pin.sym} 2180 800 0 0 {name=l142 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 2220 830 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 0 1 {name=l144 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 2260 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 800 0 0 {name=r4m_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 770 0 1 {name=l145 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 2540 800 0 0 {name=l146 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2580 830 0 1 {name=l147 sig_type=std_logic lab=r4m_fb}
C {lab_pin.sym} 2580 800 0 1 {name=l148 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 2620 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 800 0 0 {name=r4m_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 770 0 1 {name=l149 sig_type=std_logic lab=r4m_fb}
C {lab_pin.sym} 2900 800 0 0 {name=l150 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 2940 830 0 1 {name=l151 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 2940 800 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {capa.sym} 400 1000 0 0 {name=Cwire_r4m_x m=1 value=1f}
C {lab_pin.sym} 400 970 0 1 {name=l153 sig_type=std_logic lab=r4m_x}
C {lab_pin.sym} 400 1030 0 1 {name=l154 sig_type=std_logic lab=vss}
T {estimated wire load} 440 1040 0 0 0.16 0.16 {}
C {capa.sym} 760 1000 0 0 {name=Cwire_r4m_xb m=1 value=1f}
C {lab_pin.sym} 760 970 0 1 {name=l155 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 760 1030 0 1 {name=l156 sig_type=std_logic lab=vss}
T {estimated wire load} 800 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=r4s_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l157 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1100 1000 0 0 {name=l158 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1140 1030 0 1 {name=l159 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 1140 1000 0 1 {name=l160 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 1180 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1000 0 0 {name=r4s_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l161 sig_type=std_logic lab=r4m_xb}
C {lab_pin.sym} 1460 1000 0 0 {name=l162 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 1500 1030 0 1 {name=l163 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1500 1000 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1000 0 0 {name=r4s_gpa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 970 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l166 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1860 1030 0 1 {name=l167 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 1860 1000 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=r4s_gpb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 1000 0 0 {name=l170 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 1030 0 1 {name=l171 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 2220 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1000 0 0 {name=r4s_gna l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 970 0 1 {name=l173 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 2540 1000 0 0 {name=l174 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 2580 1030 0 1 {name=l175 sig_type=std_logic lab=r4s_g_mid}
C {lab_pin.sym} 2580 1000 0 1 {name=l176 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2620 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 1000 0 0 {name=r4s_gnb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 970 0 1 {name=l177 sig_type=std_logic lab=r4s_g_mid}
C {lab_pin.sym} 2900 1000 0 0 {name=l178 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2940 1030 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 1000 0 1 {name=l180 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2980 1040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=r4s_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l182 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 420 1230 0 1 {name=l183 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 420 1200 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1200 0 0 {name=r4s_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1170 0 1 {name=l185 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 740 1200 0 0 {name=l186 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 780 1230 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 1 {name=l188 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 820 1240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=r4s_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 1 {name=l189 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1100 1200 0 0 {name=l190 sig_type=std_logic lab=r4_cb}
C {lab_pin.sym} 1140 1230 0 1 {name=l191 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 1140 1200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 1180 1240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1200 0 0 {name=r4s_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l193 sig_type=std_logic lab=r4s_fb}
C {lab_pin.sym} 1460 1200 0 0 {name=l194 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 1500 1230 0 1 {name=l195 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1500 1200 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {capa.sym} 1840 1200 0 0 {name=Cwire_r4s_x m=1 value=1f}
C {lab_pin.sym} 1840 1170 0 1 {name=l197 sig_type=std_logic lab=r4s_x}
C {lab_pin.sym} 1840 1230 0 1 {name=l198 sig_type=std_logic lab=vss}
T {estimated wire load} 1880 1240 0 0 0.16 0.16 {}
C {capa.sym} 2200 1200 0 0 {name=Cwire_r4s_xb m=1 value=1f}
C {lab_pin.sym} 2200 1170 0 1 {name=l199 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 2200 1230 0 1 {name=l200 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 1240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1200 0 0 {name=Obr2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1170 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1200 0 0 {name=l202 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2580 1230 0 1 {name=l203 sig_type=std_logic lab=ck2_rise}
C {lab_pin.sym} 2580 1200 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 1200 0 0 {name=Obr2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1170 0 1 {name=l205 sig_type=std_logic lab=ck2_rise}
C {lab_pin.sym} 2900 1200 0 0 {name=l206 sig_type=std_logic lab=r2s_xb}
C {lab_pin.sym} 2940 1230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 1200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {W 1.5u/3u: 15 TG gates of one demux plus route} 2980 1240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=Obr4p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l210 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 420 1430 0 1 {name=l211 sig_type=std_logic lab=ck4_rise}
C {lab_pin.sym} 420 1400 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1400 0 0 {name=Obr4n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1370 0 1 {name=l213 sig_type=std_logic lab=ck4_rise}
C {lab_pin.sym} 740 1400 0 0 {name=l214 sig_type=std_logic lab=r4s_xb}
C {lab_pin.sym} 780 1430 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1400 0 1 {name=l216 sig_type=std_logic lab=vss}
T {W 1.5u/3u: 20 TG gates of one demux plus route} 820 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1400 0 0 {name=f2_icp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1400 0 0 {name=l218 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 1140 1430 0 1 {name=l219 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 1140 1400 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1400 0 0 {name=f2_icn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l221 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 1460 1400 0 0 {name=l222 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 1500 1430 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1400 0 1 {name=l224 sig_type=std_logic lab=vss}
T {W 0.5u/1u: local clock complement} 1540 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1400 0 0 {name=f2m_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1370 0 1 {name=l225 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 1820 1400 0 0 {name=l226 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 1860 1430 0 1 {name=l227 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 1860 1400 0 1 {name=l228 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 1900 1440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=f2m_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l229 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2180 1400 0 0 {name=l230 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 2220 1430 0 1 {name=l231 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 2220 1400 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1400 0 0 {name=f2m_gpa l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1370 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1400 0 0 {name=l234 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 2580 1430 0 1 {name=l235 sig_type=std_logic lab=f2m_g_mid}
C {lab_pin.sym} 2580 1400 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1400 0 0 {name=f2m_gpb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1370 0 1 {name=l237 sig_type=std_logic lab=f2m_g_mid}
C {lab_pin.sym} 2900 1400 0 0 {name=l238 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2940 1430 0 1 {name=l239 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 2940 1400 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=f2m_gna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l241 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 380 1600 0 0 {name=l242 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 420 1630 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l244 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 460 1640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1600 0 0 {name=f2m_gnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1570 0 1 {name=l245 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 740 1600 0 0 {name=l246 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 1630 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1600 0 1 {name=l248 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 820 1640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1600 0 0 {name=f2m_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1570 0 1 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1600 0 0 {name=l250 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 1140 1630 0 1 {name=l251 sig_type=std_logic lab=f2m_fb}
C {lab_pin.sym} 1140 1600 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1600 0 0 {name=f2m_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l253 sig_type=std_logic lab=f2m_fb}
C {lab_pin.sym} 1460 1600 0 0 {name=l254 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 1500 1630 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1600 0 1 {name=l256 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 1540 1640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1600 0 0 {name=f2m_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1570 0 1 {name=l257 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 1820 1600 0 0 {name=l258 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 1860 1630 0 1 {name=l259 sig_type=std_logic lab=f2m_fb}
C {lab_pin.sym} 1860 1600 0 1 {name=l260 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 1900 1640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=f2m_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l261 sig_type=std_logic lab=f2m_fb}
C {lab_pin.sym} 2180 1600 0 0 {name=l262 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 2220 1630 0 1 {name=l263 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 2220 1600 0 1 {name=l264 sig_type=std_logic lab=vdd}
C {capa.sym} 2560 1600 0 0 {name=Cwire_f2m_x m=1 value=1f}
C {lab_pin.sym} 2560 1570 0 1 {name=l265 sig_type=std_logic lab=f2m_x}
C {lab_pin.sym} 2560 1630 0 1 {name=l266 sig_type=std_logic lab=vss}
T {estimated wire load} 2600 1640 0 0 0.16 0.16 {}
C {capa.sym} 2920 1600 0 0 {name=Cwire_f2m_xb m=1 value=1f}
C {lab_pin.sym} 2920 1570 0 1 {name=l267 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 2920 1630 0 1 {name=l268 sig_type=std_logic lab=vss}
T {estimated wire load} 2960 1640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=f2s_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l269 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 380 1800 0 0 {name=l270 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 420 1830 0 1 {name=l271 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 420 1800 0 1 {name=l272 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 460 1840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1800 0 0 {name=f2s_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1770 0 1 {name=l273 sig_type=std_logic lab=f2m_xb}
C {lab_pin.sym} 740 1800 0 0 {name=l274 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 780 1830 0 1 {name=l275 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 780 1800 0 1 {name=l276 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1800 0 0 {name=f2s_gpa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1770 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 1800 0 0 {name=l278 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 1140 1830 0 1 {name=l279 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 1140 1800 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1800 0 0 {name=f2s_gpb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1800 0 0 {name=l282 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1500 1830 0 1 {name=l283 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 1500 1800 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1800 0 0 {name=f2s_gna l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1770 0 1 {name=l285 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 1820 1800 0 0 {name=l286 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 1860 1830 0 1 {name=l287 sig_type=std_logic lab=f2s_g_mid}
C {lab_pin.sym} 1860 1800 0 1 {name=l288 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 1900 1840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1800 0 0 {name=f2s_gnb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1770 0 1 {name=l289 sig_type=std_logic lab=f2s_g_mid}
C {lab_pin.sym} 2180 1800 0 0 {name=l290 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 1830 0 1 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1800 0 1 {name=l292 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2260 1840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1800 0 0 {name=f2s_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1770 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 1800 0 0 {name=l294 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 2580 1830 0 1 {name=l295 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2580 1800 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 1800 0 0 {name=f2s_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1770 0 1 {name=l297 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2900 1800 0 0 {name=l298 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 2940 1830 0 1 {name=l299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 1800 0 1 {name=l300 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 2980 1840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=f2s_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l301 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 380 2000 0 0 {name=l302 sig_type=std_logic lab=f2_cb}
C {lab_pin.sym} 420 2030 0 1 {name=l303 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 420 2000 0 1 {name=l304 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 460 2040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2000 0 0 {name=f2s_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l305 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 740 2000 0 0 {name=l306 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 780 2030 0 1 {name=l307 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 780 2000 0 1 {name=l308 sig_type=std_logic lab=vdd}
C {capa.sym} 1120 2000 0 0 {name=Cwire_f2s_x m=1 value=1f}
C {lab_pin.sym} 1120 1970 0 1 {name=l309 sig_type=std_logic lab=f2s_x}
C {lab_pin.sym} 1120 2030 0 1 {name=l310 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 2040 0 0 0.16 0.16 {}
C {capa.sym} 1480 2000 0 0 {name=Cwire_f2s_xb m=1 value=1f}
C {lab_pin.sym} 1480 1970 0 1 {name=l311 sig_type=std_logic lab=f2s_xb}
C {lab_pin.sym} 1480 2030 0 1 {name=l312 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 2040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2000 0 0 {name=f4_icp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1970 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2000 0 0 {name=l314 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 1860 2030 0 1 {name=l315 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 1860 2000 0 1 {name=l316 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2000 0 0 {name=f4_icn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l317 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 2180 2000 0 0 {name=l318 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2220 2030 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2000 0 1 {name=l320 sig_type=std_logic lab=vss}
T {W 0.5u/1u: local clock complement} 2260 2040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2000 0 0 {name=f4m_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1970 0 1 {name=l321 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 2540 2000 0 0 {name=l322 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 2580 2030 0 1 {name=l323 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 2580 2000 0 1 {name=l324 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 2620 2040 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 2000 0 0 {name=f4m_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 1970 0 1 {name=l325 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 2900 2000 0 0 {name=l326 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2940 2030 0 1 {name=l327 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 2940 2000 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=f4m_gpa l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l330 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 420 2230 0 1 {name=l331 sig_type=std_logic lab=f4m_g_mid}
C {lab_pin.sym} 420 2200 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2200 0 0 {name=f4m_gpb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2170 0 1 {name=l333 sig_type=std_logic lab=f4m_g_mid}
C {lab_pin.sym} 740 2200 0 0 {name=l334 sig_type=std_logic lab=rst}
C {lab_pin.sym} 780 2230 0 1 {name=l335 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 780 2200 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2200 0 0 {name=f4m_gna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2170 0 1 {name=l337 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 1100 2200 0 0 {name=l338 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 1140 2230 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2200 0 1 {name=l340 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 1180 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2200 0 0 {name=f4m_gnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2170 0 1 {name=l341 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 1460 2200 0 0 {name=l342 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1500 2230 0 1 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 2200 0 1 {name=l344 sig_type=std_logic lab=vss}
T {NOR with rst: forces xb low in reset} 1540 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2200 0 0 {name=f4m_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 2170 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2200 0 0 {name=l346 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 1860 2230 0 1 {name=l347 sig_type=std_logic lab=f4m_fb}
C {lab_pin.sym} 1860 2200 0 1 {name=l348 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2200 0 0 {name=f4m_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 1 {name=l349 sig_type=std_logic lab=f4m_fb}
C {lab_pin.sym} 2180 2200 0 0 {name=l350 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 2220 2230 0 1 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 2200 0 1 {name=l352 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 2260 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2200 0 0 {name=f4m_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2170 0 1 {name=l353 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 2540 2200 0 0 {name=l354 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2580 2230 0 1 {name=l355 sig_type=std_logic lab=f4m_fb}
C {lab_pin.sym} 2580 2200 0 1 {name=l356 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 2620 2240 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 2200 0 0 {name=f4m_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 2170 0 1 {name=l357 sig_type=std_logic lab=f4m_fb}
C {lab_pin.sym} 2900 2200 0 0 {name=l358 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 2940 2230 0 1 {name=l359 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 2940 2200 0 1 {name=l360 sig_type=std_logic lab=vdd}
C {capa.sym} 400 2400 0 0 {name=Cwire_f4m_x m=1 value=1f}
C {lab_pin.sym} 400 2370 0 1 {name=l361 sig_type=std_logic lab=f4m_x}
C {lab_pin.sym} 400 2430 0 1 {name=l362 sig_type=std_logic lab=vss}
T {estimated wire load} 440 2440 0 0 0.16 0.16 {}
C {capa.sym} 760 2400 0 0 {name=Cwire_f4m_xb m=1 value=1f}
C {lab_pin.sym} 760 2370 0 1 {name=l363 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 760 2430 0 1 {name=l364 sig_type=std_logic lab=vss}
T {estimated wire load} 800 2440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2400 0 0 {name=f4s_tin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 1 {name=l365 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1100 2400 0 0 {name=l366 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 1140 2430 0 1 {name=l367 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 1140 2400 0 1 {name=l368 sig_type=std_logic lab=vss}
T {W 0.5u: latch input passes 1.25 ns data easily} 1180 2440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2400 0 0 {name=f4s_tip l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 1 {name=l369 sig_type=std_logic lab=f4m_xb}
C {lab_pin.sym} 1460 2400 0 0 {name=l370 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 1500 2430 0 1 {name=l371 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1500 2400 0 1 {name=l372 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2400 0 0 {name=f4s_gpa l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 2370 0 1 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2400 0 0 {name=l374 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1860 2430 0 1 {name=l375 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 1860 2400 0 1 {name=l376 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2400 0 0 {name=f4s_gpb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 1 {name=l377 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 2400 0 0 {name=l378 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2220 2430 0 1 {name=l379 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 2220 2400 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2400 0 0 {name=f4s_gna l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2370 0 1 {name=l381 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 2540 2400 0 0 {name=l382 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 2580 2430 0 1 {name=l383 sig_type=std_logic lab=f4s_g_mid}
C {lab_pin.sym} 2580 2400 0 1 {name=l384 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2620 2440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 2400 0 0 {name=f4s_gnb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 2370 0 1 {name=l385 sig_type=std_logic lab=f4s_g_mid}
C {lab_pin.sym} 2900 2400 0 0 {name=l386 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 2940 2430 0 1 {name=l387 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 2400 0 1 {name=l388 sig_type=std_logic lab=vss}
T {NAND with rst_b: forces xb high in reset} 2980 2440 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=f4s_fp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l389 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2600 0 0 {name=l390 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 420 2630 0 1 {name=l391 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 420 2600 0 1 {name=l392 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2600 0 0 {name=f4s_fn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2570 0 1 {name=l393 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 740 2600 0 0 {name=l394 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 780 2630 0 1 {name=l395 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2600 0 1 {name=l396 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: weak keeper, input TG overrides} 820 2640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2600 0 0 {name=f4s_tfn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2570 0 1 {name=l397 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1100 2600 0 0 {name=l398 sig_type=std_logic lab=f4_cb}
C {lab_pin.sym} 1140 2630 0 1 {name=l399 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 1140 2600 0 1 {name=l400 sig_type=std_logic lab=vss}
T {W 0.3u/0.5u: keeper TG} 1180 2640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2600 0 0 {name=f4s_tfp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2570 0 1 {name=l401 sig_type=std_logic lab=f4s_fb}
C {lab_pin.sym} 1460 2600 0 0 {name=l402 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 1500 2630 0 1 {name=l403 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1500 2600 0 1 {name=l404 sig_type=std_logic lab=vdd}
C {capa.sym} 1840 2600 0 0 {name=Cwire_f4s_x m=1 value=1f}
C {lab_pin.sym} 1840 2570 0 1 {name=l405 sig_type=std_logic lab=f4s_x}
C {lab_pin.sym} 1840 2630 0 1 {name=l406 sig_type=std_logic lab=vss}
T {estimated wire load} 1880 2640 0 0 0.16 0.16 {}
C {capa.sym} 2200 2600 0 0 {name=Cwire_f4s_xb m=1 value=1f}
C {lab_pin.sym} 2200 2570 0 1 {name=l407 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 2200 2630 0 1 {name=l408 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 2640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2600 0 0 {name=Obf2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2570 0 1 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 2600 0 0 {name=l410 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2580 2630 0 1 {name=l411 sig_type=std_logic lab=ck2_fall}
C {lab_pin.sym} 2580 2600 0 1 {name=l412 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 2600 0 0 {name=Obf2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 2570 0 1 {name=l413 sig_type=std_logic lab=ck2_fall}
C {lab_pin.sym} 2900 2600 0 0 {name=l414 sig_type=std_logic lab=f2s_fb}
C {lab_pin.sym} 2940 2630 0 1 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2940 2600 0 1 {name=l416 sig_type=std_logic lab=vss}
T {W 1.5u/3u: as ck2_rise} 2980 2640 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=Obf4p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l417 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2800 0 0 {name=l418 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 420 2830 0 1 {name=l419 sig_type=std_logic lab=ck4_fall}
C {lab_pin.sym} 420 2800 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2800 0 0 {name=Obf4n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2770 0 1 {name=l421 sig_type=std_logic lab=ck4_fall}
C {lab_pin.sym} 740 2800 0 0 {name=l422 sig_type=std_logic lab=f4s_xb}
C {lab_pin.sym} 780 2830 0 1 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2800 0 1 {name=l424 sig_type=std_logic lab=vss}
T {W 1.5u/3u: as ck4_rise} 820 2840 0 0 0.16 0.16 {}
C {capa.sym} 1120 2800 0 0 {name=Cwire_ck2_rise m=1 value=8f}
C {lab_pin.sym} 1120 2770 0 1 {name=l425 sig_type=std_logic lab=ck2_rise}
C {lab_pin.sym} 1120 2830 0 1 {name=l426 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 2840 0 0 0.16 0.16 {}
C {capa.sym} 1480 2800 0 0 {name=Cwire_ck4_rise m=1 value=8f}
C {lab_pin.sym} 1480 2770 0 1 {name=l427 sig_type=std_logic lab=ck4_rise}
C {lab_pin.sym} 1480 2830 0 1 {name=l428 sig_type=std_logic lab=vss}
T {estimated wire load} 1520 2840 0 0 0.16 0.16 {}
C {capa.sym} 1840 2800 0 0 {name=Cwire_ck2_fall m=1 value=8f}
C {lab_pin.sym} 1840 2770 0 1 {name=l429 sig_type=std_logic lab=ck2_fall}
C {lab_pin.sym} 1840 2830 0 1 {name=l430 sig_type=std_logic lab=vss}
T {estimated wire load} 1880 2840 0 0 0.16 0.16 {}
C {capa.sym} 2200 2800 0 0 {name=Cwire_ck4_fall m=1 value=8f}
C {lab_pin.sym} 2200 2770 0 1 {name=l431 sig_type=std_logic lab=ck4_fall}
C {lab_pin.sym} 2200 2830 0 1 {name=l432 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 2840 0 0 0.16 0.16 {}
C {capa.sym} 2560 2800 0 0 {name=Cwire_clk_rise m=1 value=3f}
C {lab_pin.sym} 2560 2770 0 1 {name=l433 sig_type=std_logic lab=clk_rise}
C {lab_pin.sym} 2560 2830 0 1 {name=l434 sig_type=std_logic lab=vss}
T {estimated wire load} 2600 2840 0 0 0.16 0.16 {}
C {capa.sym} 2920 2800 0 0 {name=Cwire_clk_fall m=1 value=3f}
C {lab_pin.sym} 2920 2770 0 1 {name=l435 sig_type=std_logic lab=clk_fall}
C {lab_pin.sym} 2920 2830 0 1 {name=l436 sig_type=std_logic lab=vss}
T {estimated wire load} 2960 2840 0 0 0.16 0.16 {}
C {capa.sym} 400 3000 0 0 {name=Cwire_rst m=1 value=3f}
C {lab_pin.sym} 400 2970 0 1 {name=l437 sig_type=std_logic lab=rst}
C {lab_pin.sym} 400 3030 0 1 {name=l438 sig_type=std_logic lab=vss}
T {estimated wire load} 440 3040 0 0 0.16 0.16 {}
