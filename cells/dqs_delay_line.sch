v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DQS delay line: coarse section, sixteen stages with eight unit cells on each node, output drivers} -600 -500 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p0 lab=in}
C {ipin.sym} -600 40 0 0 {name=p1 lab=coarse}
C {ipin.sym} -800 -420 0 0 {name=p10 lab=row7}
C {ipin.sym} -800 -390 0 0 {name=p11 lab=row6}
C {ipin.sym} -800 -360 0 0 {name=p12 lab=row5}
C {ipin.sym} -800 -330 0 0 {name=p13 lab=row4}
C {ipin.sym} -800 -300 0 0 {name=p14 lab=row3}
C {ipin.sym} -800 -270 0 0 {name=p15 lab=row2}
C {ipin.sym} -800 -240 0 0 {name=p16 lab=row1}
C {ipin.sym} -800 -210 0 0 {name=p17 lab=row0}
C {ipin.sym} -700 -420 0 0 {name=p20 lab=col15}
C {ipin.sym} -700 -390 0 0 {name=p21 lab=col14}
C {ipin.sym} -700 -360 0 0 {name=p22 lab=col13}
C {ipin.sym} -700 -330 0 0 {name=p23 lab=col12}
C {ipin.sym} -700 -300 0 0 {name=p24 lab=col11}
C {ipin.sym} -700 -270 0 0 {name=p25 lab=col10}
C {ipin.sym} -700 -240 0 0 {name=p26 lab=col9}
C {ipin.sym} -700 -210 0 0 {name=p27 lab=col8}
C {ipin.sym} -700 -180 0 0 {name=p28 lab=col7}
C {ipin.sym} -700 -150 0 0 {name=p29 lab=col6}
C {ipin.sym} -700 -120 0 0 {name=p30 lab=col5}
C {ipin.sym} -700 -90 0 0 {name=p31 lab=col4}
C {ipin.sym} -700 -60 0 0 {name=p32 lab=col3}
C {ipin.sym} -700 -30 0 0 {name=p33 lab=col2}
C {ipin.sym} -700 0 0 0 {name=p34 lab=col1}
C {ipin.sym} -700 30 0 0 {name=p35 lab=col0}
C {opin.sym} 3900 -20 0 0 {name=p3 lab=clk_rise}
C {opin.sym} 3900 20 0 0 {name=p4 lab=clk_fall}
C {iopin.sym} -800 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -130 0 0 {name=p6 lab=vss}
T {COARSE} -240 -80 0 0 0.2 0.2 {}
N -600 0 -240 0 {lab=in}
N -600 40 -260 40 {lab=coarse}
N -260 40 -260 20 {lab=coarse}
N -260 20 -240 20 {lab=coarse}
C {dqs_delay_coarse.sym} -200 0 0 0 {name=xcoarse}
C {lab_pin.sym} -200 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 40 0 0 {name=l2 lab=vss}
N -160 0 160 0 {lab=line_in}
C {lab_pin.sym} 0 0 0 1 {name=l3 lab=line_in}
T {FINE LINE: row r puts its even columns on an early odd node and its odd columns on a late even node} 160 -80 0 0 0.2 0.2 {}
C {dqs_delay_stage.sym} 200 0 0 0 {name=xstage1}
N 240 0 360 0 {lab=n1}
C {lab_pin.sym} 300 0 0 1 {name=ln1 lab=n1}
N 300 0 300 60 {lab=n1}
C {dqs_delay_unit.sym} 300 100 0 0 {name=xunit1[7:0]}
C {lab_pin.sym} 260 80 0 0 {name=lr1 lab=row0}
C {lab_pin.sym} 260 100 0 0 {name=lc1 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 260 120 0 0 {name=lx1 lab=row1}
C {lab_pin.sym} 260 140 0 0 {name=lh1 lab=high0}
C {dqs_delay_stage.sym} 400 0 0 0 {name=xstage2}
N 440 0 560 0 {lab=n2}
C {lab_pin.sym} 500 0 0 1 {name=ln2 lab=n2}
N 500 0 500 60 {lab=n2}
C {dqs_delay_unit.sym} 500 100 0 0 {name=xunit2[7:0]}
C {lab_pin.sym} 460 80 0 0 {name=lr2 lab=row1}
C {lab_pin.sym} 460 100 0 0 {name=lc2 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 460 120 0 0 {name=lx2 lab=row2}
C {lab_pin.sym} 460 140 0 0 {name=lh2 lab=high1}
C {dqs_delay_stage.sym} 600 0 0 0 {name=xstage3}
N 640 0 760 0 {lab=n3}
C {lab_pin.sym} 700 0 0 1 {name=ln3 lab=n3}
N 700 0 700 60 {lab=n3}
C {dqs_delay_unit.sym} 700 100 0 0 {name=xunit3[7:0]}
C {lab_pin.sym} 660 80 0 0 {name=lr3 lab=row2}
C {lab_pin.sym} 660 100 0 0 {name=lc3 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 660 120 0 0 {name=lx3 lab=row3}
C {lab_pin.sym} 660 140 0 0 {name=lh3 lab=high2}
C {dqs_delay_stage.sym} 800 0 0 0 {name=xstage4}
N 840 0 960 0 {lab=n4}
C {lab_pin.sym} 900 0 0 1 {name=ln4 lab=n4}
N 900 0 900 60 {lab=n4}
C {dqs_delay_unit.sym} 900 100 0 0 {name=xunit4[7:0]}
C {lab_pin.sym} 860 80 0 0 {name=lr4 lab=row3}
C {lab_pin.sym} 860 100 0 0 {name=lc4 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 860 120 0 0 {name=lx4 lab=row4}
C {lab_pin.sym} 860 140 0 0 {name=lh4 lab=high3}
C {dqs_delay_stage.sym} 1000 0 0 0 {name=xstage5}
N 1040 0 1160 0 {lab=n5}
C {lab_pin.sym} 1100 0 0 1 {name=ln5 lab=n5}
N 1100 0 1100 60 {lab=n5}
C {dqs_delay_unit.sym} 1100 100 0 0 {name=xunit5[7:0]}
C {lab_pin.sym} 1060 80 0 0 {name=lr5 lab=row4}
C {lab_pin.sym} 1060 100 0 0 {name=lc5 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 1060 120 0 0 {name=lx5 lab=row5}
C {lab_pin.sym} 1060 140 0 0 {name=lh5 lab=high4}
C {dqs_delay_stage.sym} 1200 0 0 0 {name=xstage6}
N 1240 0 1360 0 {lab=n6}
C {lab_pin.sym} 1300 0 0 1 {name=ln6 lab=n6}
N 1300 0 1300 60 {lab=n6}
C {dqs_delay_unit.sym} 1300 100 0 0 {name=xunit6[7:0]}
C {lab_pin.sym} 1260 80 0 0 {name=lr6 lab=row5}
C {lab_pin.sym} 1260 100 0 0 {name=lc6 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 1260 120 0 0 {name=lx6 lab=row6}
C {lab_pin.sym} 1260 140 0 0 {name=lh6 lab=high5}
C {dqs_delay_stage.sym} 1400 0 0 0 {name=xstage7}
N 1440 0 1560 0 {lab=n7}
C {lab_pin.sym} 1500 0 0 1 {name=ln7 lab=n7}
N 1500 0 1500 60 {lab=n7}
C {dqs_delay_unit.sym} 1500 100 0 0 {name=xunit7[7:0]}
C {lab_pin.sym} 1460 80 0 0 {name=lr7 lab=row6}
C {lab_pin.sym} 1460 100 0 0 {name=lc7 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 1460 120 0 0 {name=lx7 lab=row7}
C {lab_pin.sym} 1460 140 0 0 {name=lh7 lab=high6}
C {dqs_delay_stage.sym} 1600 0 0 0 {name=xstage8}
N 1640 0 1760 0 {lab=n8}
C {lab_pin.sym} 1700 0 0 1 {name=ln8 lab=n8}
N 1700 0 1700 60 {lab=n8}
C {dqs_delay_unit.sym} 1700 100 0 0 {name=xunit8[7:0]}
C {lab_pin.sym} 1660 80 0 0 {name=lr8 lab=row7}
C {lab_pin.sym} 1660 100 0 0 {name=lc8 lab=vss,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 1660 120 0 0 {name=lx8 lab=vss}
C {lab_pin.sym} 1660 140 0 0 {name=lh8 lab=vdd}
C {dqs_delay_stage.sym} 1800 0 0 0 {name=xstage9}
N 1840 0 1960 0 {lab=n9}
C {lab_pin.sym} 1900 0 0 1 {name=ln9 lab=n9}
N 1900 0 1900 60 {lab=n9}
C {dqs_delay_unit.sym} 1900 100 0 0 {name=xunit9[7:0]}
C {lab_pin.sym} 1860 80 0 0 {name=lr9 lab=row7}
C {lab_pin.sym} 1860 100 0 0 {name=lc9 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 1860 120 0 0 {name=lx9 lab=vss}
C {lab_pin.sym} 1860 140 0 0 {name=lh9 lab=vdd}
C {dqs_delay_stage.sym} 2000 0 0 0 {name=xstage10}
N 2040 0 2160 0 {lab=n10}
C {lab_pin.sym} 2100 0 0 1 {name=ln10 lab=n10}
N 2100 0 2100 60 {lab=n10}
C {dqs_delay_unit.sym} 2100 100 0 0 {name=xunit10[7:0]}
C {lab_pin.sym} 2060 80 0 0 {name=lr10 lab=row6}
C {lab_pin.sym} 2060 100 0 0 {name=lc10 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 2060 120 0 0 {name=lx10 lab=row7}
C {lab_pin.sym} 2060 140 0 0 {name=lh10 lab=high6}
T {column 15 of row 7 is a dummy, never on, so that every node carries eight cells} 1600 220 0 0 0.15 0.15 {}
C {dqs_delay_stage.sym} 2200 0 0 0 {name=xstage11}
N 2240 0 2360 0 {lab=n11}
C {lab_pin.sym} 2300 0 0 1 {name=ln11 lab=n11}
N 2300 0 2300 60 {lab=n11}
C {dqs_delay_unit.sym} 2300 100 0 0 {name=xunit11[7:0]}
C {lab_pin.sym} 2260 80 0 0 {name=lr11 lab=row5}
C {lab_pin.sym} 2260 100 0 0 {name=lc11 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 2260 120 0 0 {name=lx11 lab=row6}
C {lab_pin.sym} 2260 140 0 0 {name=lh11 lab=high5}
C {dqs_delay_stage.sym} 2400 0 0 0 {name=xstage12}
N 2440 0 2560 0 {lab=n12}
C {lab_pin.sym} 2500 0 0 1 {name=ln12 lab=n12}
N 2500 0 2500 60 {lab=n12}
C {dqs_delay_unit.sym} 2500 100 0 0 {name=xunit12[7:0]}
C {lab_pin.sym} 2460 80 0 0 {name=lr12 lab=row4}
C {lab_pin.sym} 2460 100 0 0 {name=lc12 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 2460 120 0 0 {name=lx12 lab=row5}
C {lab_pin.sym} 2460 140 0 0 {name=lh12 lab=high4}
C {dqs_delay_stage.sym} 2600 0 0 0 {name=xstage13}
N 2640 0 2760 0 {lab=n13}
C {lab_pin.sym} 2700 0 0 1 {name=ln13 lab=n13}
N 2700 0 2700 60 {lab=n13}
C {dqs_delay_unit.sym} 2700 100 0 0 {name=xunit13[7:0]}
C {lab_pin.sym} 2660 80 0 0 {name=lr13 lab=row3}
C {lab_pin.sym} 2660 100 0 0 {name=lc13 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 2660 120 0 0 {name=lx13 lab=row4}
C {lab_pin.sym} 2660 140 0 0 {name=lh13 lab=high3}
C {dqs_delay_stage.sym} 2800 0 0 0 {name=xstage14}
N 2840 0 2960 0 {lab=n14}
C {lab_pin.sym} 2900 0 0 1 {name=ln14 lab=n14}
N 2900 0 2900 60 {lab=n14}
C {dqs_delay_unit.sym} 2900 100 0 0 {name=xunit14[7:0]}
C {lab_pin.sym} 2860 80 0 0 {name=lr14 lab=row2}
C {lab_pin.sym} 2860 100 0 0 {name=lc14 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 2860 120 0 0 {name=lx14 lab=row3}
C {lab_pin.sym} 2860 140 0 0 {name=lh14 lab=high2}
C {dqs_delay_stage.sym} 3000 0 0 0 {name=xstage15}
N 3040 0 3160 0 {lab=n15}
C {lab_pin.sym} 3100 0 0 1 {name=ln15 lab=n15}
N 3100 0 3100 60 {lab=n15}
C {dqs_delay_unit.sym} 3100 100 0 0 {name=xunit15[7:0]}
C {lab_pin.sym} 3060 80 0 0 {name=lr15 lab=row1}
C {lab_pin.sym} 3060 100 0 0 {name=lc15 lab=col14,col12,col10,col8,col6,col4,col2,col0}
C {lab_pin.sym} 3060 120 0 0 {name=lx15 lab=row2}
C {lab_pin.sym} 3060 140 0 0 {name=lh15 lab=high1}
C {dqs_delay_stage.sym} 3200 0 0 0 {name=xstage16}
N 3240 0 3560 0 {lab=n16}
C {lab_pin.sym} 3300 0 0 1 {name=ln16 lab=n16}
N 3300 0 3300 60 {lab=n16}
C {dqs_delay_unit.sym} 3300 100 0 0 {name=xunit16[7:0]}
C {lab_pin.sym} 3260 80 0 0 {name=lr16 lab=row0}
C {lab_pin.sym} 3260 100 0 0 {name=lc16 lab=col15,col13,col11,col9,col7,col5,col3,col1}
C {lab_pin.sym} 3260 120 0 0 {name=lx16 lab=row1}
C {lab_pin.sym} 3260 140 0 0 {name=lh16 lab=high0}
T {OUTPUTS} 3560 -80 0 0 0.2 0.2 {}
C {dqs_delay_driver.sym} 3600 0 0 0 {name=xdriver}
N 3640 -20 3900 -20 {lab=clk_rise}
N 3640 20 3900 20 {lab=clk_fall}
C {lab_pin.sym} 3600 -40 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 3600 40 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 200 -20 0 0 {name=ls1 lab=vdd}
C {lab_pin.sym} 200 20 0 0 {name=ls2 lab=vss}
C {lab_pin.sym} 400 -20 0 0 {name=ls3 lab=vdd}
C {lab_pin.sym} 400 20 0 0 {name=ls4 lab=vss}
C {lab_pin.sym} 600 -20 0 0 {name=ls5 lab=vdd}
C {lab_pin.sym} 600 20 0 0 {name=ls6 lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=ls7 lab=vdd}
C {lab_pin.sym} 800 20 0 0 {name=ls8 lab=vss}
C {lab_pin.sym} 1000 -20 0 0 {name=ls9 lab=vdd}
C {lab_pin.sym} 1000 20 0 0 {name=ls10 lab=vss}
C {lab_pin.sym} 1200 -20 0 0 {name=ls11 lab=vdd}
C {lab_pin.sym} 1200 20 0 0 {name=ls12 lab=vss}
C {lab_pin.sym} 1400 -20 0 0 {name=ls13 lab=vdd}
C {lab_pin.sym} 1400 20 0 0 {name=ls14 lab=vss}
C {lab_pin.sym} 1600 -20 0 0 {name=ls15 lab=vdd}
C {lab_pin.sym} 1600 20 0 0 {name=ls16 lab=vss}
C {lab_pin.sym} 1800 -20 0 0 {name=ls17 lab=vdd}
C {lab_pin.sym} 1800 20 0 0 {name=ls18 lab=vss}
C {lab_pin.sym} 2000 -20 0 0 {name=ls19 lab=vdd}
C {lab_pin.sym} 2000 20 0 0 {name=ls20 lab=vss}
C {lab_pin.sym} 2200 -20 0 0 {name=ls21 lab=vdd}
C {lab_pin.sym} 2200 20 0 0 {name=ls22 lab=vss}
C {lab_pin.sym} 2400 -20 0 0 {name=ls23 lab=vdd}
C {lab_pin.sym} 2400 20 0 0 {name=ls24 lab=vss}
C {lab_pin.sym} 2600 -20 0 0 {name=ls25 lab=vdd}
C {lab_pin.sym} 2600 20 0 0 {name=ls26 lab=vss}
C {lab_pin.sym} 2800 -20 0 0 {name=ls27 lab=vdd}
C {lab_pin.sym} 2800 20 0 0 {name=ls28 lab=vss}
C {lab_pin.sym} 3000 -20 0 0 {name=ls29 lab=vdd}
C {lab_pin.sym} 3000 20 0 0 {name=ls30 lab=vss}
C {lab_pin.sym} 3200 -20 0 0 {name=ls31 lab=vdd}
C {lab_pin.sym} 3200 20 0 0 {name=ls32 lab=vss}
T {UNIT SUPPLIES} 160 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 160 0 1 {name=lv1 lab=vdd}
C {lab_pin.sym} 300 180 0 0 {name=lg1 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=lv2 lab=vdd}
C {lab_pin.sym} 500 180 0 0 {name=lg2 lab=vss}
C {lab_pin.sym} 740 160 0 1 {name=lv3 lab=vdd}
C {lab_pin.sym} 700 180 0 0 {name=lg3 lab=vss}
C {lab_pin.sym} 940 160 0 1 {name=lv4 lab=vdd}
C {lab_pin.sym} 900 180 0 0 {name=lg4 lab=vss}
C {lab_pin.sym} 1140 160 0 1 {name=lv5 lab=vdd}
C {lab_pin.sym} 1100 180 0 0 {name=lg5 lab=vss}
C {lab_pin.sym} 1340 160 0 1 {name=lv6 lab=vdd}
C {lab_pin.sym} 1300 180 0 0 {name=lg6 lab=vss}
C {lab_pin.sym} 1540 160 0 1 {name=lv7 lab=vdd}
C {lab_pin.sym} 1500 180 0 0 {name=lg7 lab=vss}
C {lab_pin.sym} 1740 160 0 1 {name=lv8 lab=vdd}
C {lab_pin.sym} 1700 180 0 0 {name=lg8 lab=vss}
C {lab_pin.sym} 1940 160 0 1 {name=lv9 lab=vdd}
C {lab_pin.sym} 1900 180 0 0 {name=lg9 lab=vss}
C {lab_pin.sym} 2140 160 0 1 {name=lv10 lab=vdd}
C {lab_pin.sym} 2100 180 0 0 {name=lg10 lab=vss}
C {lab_pin.sym} 2340 160 0 1 {name=lv11 lab=vdd}
C {lab_pin.sym} 2300 180 0 0 {name=lg11 lab=vss}
C {lab_pin.sym} 2540 160 0 1 {name=lv12 lab=vdd}
C {lab_pin.sym} 2500 180 0 0 {name=lg12 lab=vss}
C {lab_pin.sym} 2740 160 0 1 {name=lv13 lab=vdd}
C {lab_pin.sym} 2700 180 0 0 {name=lg13 lab=vss}
C {lab_pin.sym} 2940 160 0 1 {name=lv14 lab=vdd}
C {lab_pin.sym} 2900 180 0 0 {name=lg14 lab=vss}
C {lab_pin.sym} 3140 160 0 1 {name=lv15 lab=vdd}
C {lab_pin.sym} 3100 180 0 0 {name=lg15 lab=vss}
C {lab_pin.sym} 3340 160 0 1 {name=lv16 lab=vdd}
C {lab_pin.sym} 3300 180 0 0 {name=lg16 lab=vss}
T {ROW HIGH: feeds the hold-high PMOS of each row while the next row is off} -600 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 380 0 0 {name=MHP[6:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 480 0 0 {name=MHN[6:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 380 -520 480 {lab=row7,row6,row5,row4,row3,row2,row1}
C {lab_pin.sym} -520 430 0 0 {name=l110 lab=row7,row6,row5,row4,row3,row2,row1}
N -480 410 -480 450 {lab=high6,high5,high4,high3,high2,high1,high0}
C {lab_pin.sym} -480 430 0 1 {name=l111 lab=high6,high5,high4,high3,high2,high1,high0}
C {lab_pin.sym} -480 350 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} -480 380 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} -480 480 2 0 {name=l114 lab=vss}
C {lab_pin.sym} -480 510 0 0 {name=l115 lab=vss}
T {minimum: static levels} -450 460 0 0 0.15 0.15 {}
