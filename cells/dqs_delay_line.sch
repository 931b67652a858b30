v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DQS delay line: eight stages, unit cells on each node, output drivers} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in}
C {ipin.sym} -600 -300 0 0 {name=p10 lab=row7}
C {ipin.sym} -600 -270 0 0 {name=p11 lab=row6}
C {ipin.sym} -600 -240 0 0 {name=p12 lab=row5}
C {ipin.sym} -600 -210 0 0 {name=p13 lab=row4}
C {ipin.sym} -600 -180 0 0 {name=p14 lab=row3}
C {ipin.sym} -600 -150 0 0 {name=p15 lab=row2}
C {ipin.sym} -600 -120 0 0 {name=p16 lab=row1}
C {ipin.sym} -600 -90 0 0 {name=p17 lab=row0}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=col15}
C {ipin.sym} -600 -30 0 0 {name=p19 lab=col14}
C {ipin.sym} -600 0 0 0 {name=p20 lab=col13}
C {ipin.sym} -600 30 0 0 {name=p21 lab=col12}
C {ipin.sym} -600 60 0 0 {name=p22 lab=col11}
C {ipin.sym} -600 90 0 0 {name=p23 lab=col10}
C {ipin.sym} -600 120 0 0 {name=p24 lab=col9}
C {ipin.sym} -600 150 0 0 {name=p25 lab=col8}
C {ipin.sym} -600 180 0 0 {name=p26 lab=col7}
C {ipin.sym} -600 210 0 0 {name=p27 lab=col6}
C {ipin.sym} -600 240 0 0 {name=p28 lab=col5}
C {ipin.sym} -600 270 0 0 {name=p29 lab=col4}
C {ipin.sym} -600 300 0 0 {name=p30 lab=col3}
C {ipin.sym} -600 330 0 0 {name=p31 lab=col2}
C {ipin.sym} -600 360 0 0 {name=p32 lab=col1}
C {ipin.sym} -600 390 0 0 {name=p33 lab=col0}
C {opin.sym} 1900 -20 0 0 {name=p3 lab=clk_rise}
C {opin.sym} 1900 20 0 0 {name=p4 lab=clk_fall}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p6 lab=vss}
N -400 0 -240 0 {lab=in}
C {dqs_delay_stage.sym} -200 0 0 0 {name=xstage1}
N -160 0 -40 0 {lab=n1}
C {lab_pin.sym} -100 0 0 1 {name=l1 lab=n1}
N -100 0 -100 60 {lab=n1}
C {dqs_delay_unit.sym} -100 100 0 0 {name=xunit1[15:0]}
C {dqs_delay_stage.sym} 0 0 0 0 {name=xstage2}
N 40 0 160 0 {lab=n2}
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=n2}
N 100 0 100 60 {lab=n2}
C {dqs_delay_unit.sym} 100 100 0 0 {name=xunit2[15:0]}
C {dqs_delay_stage.sym} 200 0 0 0 {name=xstage3}
N 240 0 360 0 {lab=n3}
C {lab_pin.sym} 300 0 0 1 {name=l3 lab=n3}
N 300 0 300 60 {lab=n3}
C {dqs_delay_unit.sym} 300 100 0 0 {name=xunit3[15:0]}
C {dqs_delay_stage.sym} 400 0 0 0 {name=xstage4}
N 440 0 560 0 {lab=n4}
C {lab_pin.sym} 500 0 0 1 {name=l4 lab=n4}
N 500 0 500 60 {lab=n4}
C {dqs_delay_unit.sym} 500 100 0 0 {name=xunit4[15:0]}
C {dqs_delay_stage.sym} 600 0 0 0 {name=xstage5}
N 640 0 760 0 {lab=n5}
C {lab_pin.sym} 700 0 0 1 {name=l5 lab=n5}
N 700 0 700 60 {lab=n5}
C {dqs_delay_unit.sym} 700 100 0 0 {name=xunit5[15:0]}
C {dqs_delay_stage.sym} 800 0 0 0 {name=xstage6}
N 840 0 960 0 {lab=n6}
C {lab_pin.sym} 900 0 0 1 {name=l6 lab=n6}
N 900 0 900 60 {lab=n6}
C {dqs_delay_unit.sym} 900 100 0 0 {name=xunit6[14:0]}
C {dqs_delay_stage.sym} 1000 0 0 0 {name=xstage7}
N 1040 0 1160 0 {lab=n7}
C {lab_pin.sym} 1100 0 0 1 {name=l7 lab=n7}
N 1100 0 1100 60 {lab=n7}
C {dqs_delay_unit.sym} 1100 100 0 0 {name=xunit7[15:0]}
C {dqs_delay_stage.sym} 1200 0 0 0 {name=xstage8}
N 1240 0 1560 0 {lab=n8}
C {lab_pin.sym} 1300 0 0 1 {name=l8 lab=n8}
N 1300 0 1300 60 {lab=n8}
C {dqs_delay_unit.sym} 1300 100 0 0 {name=xunit8[15:0]}
C {dqs_delay_driver.sym} 1600 0 0 0 {name=xdriver}
N 1640 -20 1900 -20 {lab=clk_rise}
N 1640 20 1900 20 {lab=clk_fall}
C {lab_pin.sym} -200 -20 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -200 20 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 0 -20 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 0 20 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 200 -20 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 200 20 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 400 -20 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 400 20 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 600 -20 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 600 20 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 800 20 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1000 -20 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1000 20 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1200 -20 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1200 20 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1600 -40 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1600 40 0 0 {name=l27 lab=vss}
T {n1: rows 0 to 3, columns 0, 4, 8, 12} -200 200 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 80 0 0 {name=l30 lab=4*row3,4*row2,4*row1,4*row0}
C {lab_pin.sym} -140 100 0 0 {name=l31 lab=col12,col8,col4,col0,col12,col8,col4,col0,col12,col8,col4,col0,col12,col8,col4,col0}
C {lab_pin.sym} -140 120 0 0 {name=l32 lab=4*row4,4*row3,4*row2,4*row1}
C {lab_pin.sym} -140 140 0 0 {name=l33 lab=4*high3,4*high2,4*high1,4*high0}
C {lab_pin.sym} -60 160 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -100 180 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 60 80 0 0 {name=l40 lab=4*row3,4*row2,4*row1,4*row0}
C {lab_pin.sym} 60 100 0 0 {name=l41 lab=col13,col9,col5,col1,col13,col9,col5,col1,col13,col9,col5,col1,col13,col9,col5,col1}
C {lab_pin.sym} 60 120 0 0 {name=l42 lab=4*row4,4*row3,4*row2,4*row1}
C {lab_pin.sym} 60 140 0 0 {name=l43 lab=4*high3,4*high2,4*high1,4*high0}
C {lab_pin.sym} 140 160 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 100 180 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 260 80 0 0 {name=l50 lab=4*row7,4*row6,4*row5,4*row4}
C {lab_pin.sym} 260 100 0 0 {name=l51 lab=col12,col8,col4,col0,col12,col8,col4,col0,col12,col8,col4,col0,col12,col8,col4,col0}
C {lab_pin.sym} 260 120 0 0 {name=l52 lab=4*vss,4*row7,4*row6,4*row5}
C {lab_pin.sym} 260 140 0 0 {name=l53 lab=4*vdd,4*high6,4*high5,4*high4}
C {lab_pin.sym} 340 160 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 300 180 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 460 80 0 0 {name=l60 lab=4*row7,4*row6,4*row5,4*row4}
C {lab_pin.sym} 460 100 0 0 {name=l61 lab=col13,col9,col5,col1,col13,col9,col5,col1,col13,col9,col5,col1,col13,col9,col5,col1}
C {lab_pin.sym} 460 120 0 0 {name=l62 lab=4*vss,4*row7,4*row6,4*row5}
C {lab_pin.sym} 460 140 0 0 {name=l63 lab=4*vdd,4*high6,4*high5,4*high4}
C {lab_pin.sym} 540 160 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 500 180 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 660 80 0 0 {name=l70 lab=4*row7,4*row6,4*row5,4*row4}
C {lab_pin.sym} 660 100 0 0 {name=l71 lab=col14,col10,col6,col2,col14,col10,col6,col2,col14,col10,col6,col2,col14,col10,col6,col2}
C {lab_pin.sym} 660 120 0 0 {name=l72 lab=4*vss,4*row7,4*row6,4*row5}
C {lab_pin.sym} 660 140 0 0 {name=l73 lab=4*vdd,4*high6,4*high5,4*high4}
C {lab_pin.sym} 740 160 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 700 180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 860 80 0 0 {name=l80 lab=3*row7,4*row6,4*row5,4*row4}
C {lab_pin.sym} 860 100 0 0 {name=l81 lab=col11,col7,col3,col15,col11,col7,col3,col15,col11,col7,col3,col15,col11,col7,col3}
C {lab_pin.sym} 860 120 0 0 {name=l82 lab=3*vss,4*row7,4*row6,4*row5}
C {lab_pin.sym} 860 140 0 0 {name=l83 lab=3*vdd,4*high6,4*high5,4*high4}
C {lab_pin.sym} 940 160 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 900 180 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1060 80 0 0 {name=l90 lab=4*row3,4*row2,4*row1,4*row0}
C {lab_pin.sym} 1060 100 0 0 {name=l91 lab=col14,col10,col6,col2,col14,col10,col6,col2,col14,col10,col6,col2,col14,col10,col6,col2}
C {lab_pin.sym} 1060 120 0 0 {name=l92 lab=4*row4,4*row3,4*row2,4*row1}
C {lab_pin.sym} 1060 140 0 0 {name=l93 lab=4*high3,4*high2,4*high1,4*high0}
C {lab_pin.sym} 1140 160 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1100 180 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1260 80 0 0 {name=l100 lab=4*row3,4*row2,4*row1,4*row0}
C {lab_pin.sym} 1260 100 0 0 {name=l101 lab=col15,col11,col7,col3,col15,col11,col7,col3,col15,col11,col7,col3,col15,col11,col7,col3}
C {lab_pin.sym} 1260 120 0 0 {name=l102 lab=4*row4,4*row3,4*row2,4*row1}
C {lab_pin.sym} 1260 140 0 0 {name=l103 lab=4*high3,4*high2,4*high1,4*high0}
C {lab_pin.sym} 1340 160 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1300 180 0 0 {name=l105 lab=vss}
T {ROW HIGH: feeds the hold-high PMOS of each row while the next row is off} -400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 380 0 0 {name=MHP[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 480 0 0 {name=MHN[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -320 380 -320 480 {lab=row7,row6,row5,row4,row3,row2,row1}
C {lab_pin.sym} -320 430 0 0 {name=l110 lab=row7,row6,row5,row4,row3,row2,row1}
N -280 410 -280 450 {lab=high6,high5,high4,high3,high2,high1,high0}
C {lab_pin.sym} -280 430 0 1 {name=l111 lab=high6,high5,high4,high3,high2,high1,high0}
C {lab_pin.sym} -280 350 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} -280 380 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} -280 480 2 0 {name=l114 lab=vss}
C {lab_pin.sym} -280 510 0 0 {name=l115 lab=vss}
T {minimum: static levels} -250 460 0 0 0.15 0.15 {}
