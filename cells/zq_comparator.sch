v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ZQ comparator: node select, chop swap, NMOS pair with mirror load, PMOS gain stage, output unswap} 0 -600 0 0 0.4 0.4 {}
T {out is high while the selected node lies above vref, in either chop state} 0 -540 0 0 0.2 0.2 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=zq}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=inner}
C {ipin.sym} 0 -150 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 100 0 0 {name=p4 lab=sel}
C {ipin.sym} 0 140 0 0 {name=p5 lab=chop}
C {ipin.sym} 0 180 0 0 {name=p6 lab=en}
C {opin.sym} 1900 120 0 0 {name=p7 lab=out}
C {iopin.sym} 0 300 0 0 {name=p8 lab=vddq}
C {iopin.sym} 0 340 0 0 {name=p9 lab=vssq}
T {CONTROLS} 100 360 0 0 0.3 0.3 {}
C {zq_comparator_inv.sym} 200 450 0 0 {name=xinvs wp=0.6u wn=0.3u c=1f}
C {lab_pin.sym} 140 450 0 0 {name=l1 lab=sel}
C {lab_pin.sym} 260 450 0 1 {name=l2 lab=selb}
C {lab_pin.sym} 190 400 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 190 500 0 0 {name=l4 lab=vssq}
C {zq_comparator_inv.sym} 200 600 0 0 {name=xinvc wp=0.6u wn=0.3u c=1f}
C {lab_pin.sym} 140 600 0 0 {name=l5 lab=chop}
C {lab_pin.sym} 260 600 0 1 {name=l6 lab=chopb}
C {lab_pin.sym} 190 550 0 0 {name=l7 lab=vddq}
C {lab_pin.sym} 190 650 0 0 {name=l8 lab=vssq}
C {zq_comparator_inv.sym} 200 750 0 0 {name=xinve wp=0.6u wn=0.3u c=1f}
C {lab_pin.sym} 140 750 0 0 {name=l9 lab=en}
C {lab_pin.sym} 260 750 0 1 {name=l10 lab=enb}
C {lab_pin.sym} 190 700 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 190 800 0 0 {name=l12 lab=vssq}
T {NODE SELECT} 120 -480 0 0 0.3 0.3 {}
N 0 -400 160 -400 {lab=zq}
N 0 -300 160 -300 {lab=inner}
C {zq_comparator_tg.sym} 200 -400 0 0 {name=xtzq w=1u}
C {lab_pin.sym} 200 -370 0 0 {name=l13 lab=selb}
C {lab_pin.sym} 200 -430 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 180 -430 0 0 {name=l15 lab=vddq}
C {lab_pin.sym} 180 -370 0 0 {name=l16 lab=vssq}
C {zq_comparator_tg.sym} 200 -300 0 0 {name=xtin w=1u}
C {lab_pin.sym} 200 -270 0 0 {name=l17 lab=sel}
C {lab_pin.sym} 200 -330 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 180 -330 0 0 {name=l19 lab=vddq}
C {lab_pin.sym} 180 -270 0 0 {name=l20 lab=vssq}
N 240 -400 320 -400 {lab=node}
N 240 -300 320 -300 {lab=node}
N 320 -400 320 -350 {lab=node}
N 320 -350 320 -300 {lab=node}
N 320 -350 460 -350 {lab=node}
C {lab_pin.sym} 460 -350 0 1 {name=l21 lab=node}
T {sel low: ZQ pad, sel high: inner node} 120 -250 0 0 0.15 0.15 {}
T {CHOP SWAP} 460 -480 0 0 0.3 0.3 {}
C {zq_comparator_tg.sym} 600 -400 0 0 {name=xts1 w=1u}
C {lab_pin.sym} 560 -400 0 0 {name=l22 lab=node}
C {lab_pin.sym} 600 -370 0 0 {name=l23 lab=chopb}
C {lab_pin.sym} 600 -430 0 0 {name=l24 lab=chop}
C {lab_pin.sym} 580 -430 0 0 {name=l25 lab=vddq}
C {lab_pin.sym} 580 -370 0 0 {name=l26 lab=vssq}
C {zq_comparator_tg.sym} 600 -300 0 0 {name=xts4 w=1u}
C {lab_pin.sym} 560 -300 0 0 {name=l27 lab=node}
C {lab_pin.sym} 600 -270 0 0 {name=l28 lab=chop}
C {lab_pin.sym} 600 -330 0 0 {name=l29 lab=chopb}
C {lab_pin.sym} 580 -330 0 0 {name=l30 lab=vddq}
C {lab_pin.sym} 580 -270 0 0 {name=l31 lab=vssq}
C {zq_comparator_tg.sym} 600 -200 0 0 {name=xts3 w=1u}
C {lab_pin.sym} 560 -200 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 600 -170 0 0 {name=l33 lab=chop}
C {lab_pin.sym} 600 -230 0 0 {name=l34 lab=chopb}
C {lab_pin.sym} 580 -230 0 0 {name=l35 lab=vddq}
C {lab_pin.sym} 580 -170 0 0 {name=l36 lab=vssq}
C {zq_comparator_tg.sym} 600 -100 0 0 {name=xts2 w=1u}
C {lab_pin.sym} 560 -100 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 600 -70 0 0 {name=l38 lab=chopb}
C {lab_pin.sym} 600 -130 0 0 {name=l39 lab=chop}
C {lab_pin.sym} 580 -130 0 0 {name=l40 lab=vddq}
C {lab_pin.sym} 580 -70 0 0 {name=l41 lab=vssq}
C {lab_pin.sym} 640 -400 0 1 {name=l42 lab=inp}
C {lab_pin.sym} 640 -300 0 1 {name=l43 lab=inn}
C {lab_pin.sym} 640 -200 0 1 {name=l44 lab=inp}
C {lab_pin.sym} 640 -100 0 1 {name=l45 lab=inn}
T {chop low: node on inp; chop high: node on inn, which flips the sign of the offset} 460 -40 0 0 0.15 0.15 {}
T {BIAS} 760 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mbs l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 820 170 0 1 {name=l47 lab=vddq}
C {lab_pin.sym} 820 200 0 1 {name=l48 lab=vddq}
N 820 230 820 270 {lab=rt}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=Rb w=1e-6 l=192e-6 model=rppd body=vssq spiceprefix=X b=0 m=1}
T {50 kohm: about 11 uA at ss, 18 uA at ff} 840 290 0 0 0.15 0.15 {}
N 820 330 820 370 {lab=nb}
N 820 350 780 350 {lab=nb}
N 780 350 780 400 {lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mb l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l49 lab=vssq}
C {lab_pin.sym} 820 400 0 1 {name=l50 lab=vssq}
C {lab_pin.sym} 820 350 0 1 {name=l51 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=Mbd l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l52 lab=nb}
C {lab_pin.sym} 780 520 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 820 550 0 1 {name=l54 lab=vssq}
C {lab_pin.sym} 820 520 0 1 {name=l55 lab=vssq}
T {en low: bias off} 840 510 0 0 0.15 0.15 {}
T {INPUT PAIR} 960 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=M3 l=6u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l56 lab=vddq}
C {lab_pin.sym} 1020 50 0 1 {name=l57 lab=vddq}
C {lab_pin.sym} 980 50 0 0 {name=l58 lab=d1}
T {20u/6u loads: low gm against the pair keeps their mismatch at a fifth} 900 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=M4 l=6u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l59 lab=vddq}
C {lab_pin.sym} 1220 50 0 1 {name=l60 lab=vddq}
C {lab_pin.sym} 1180 50 0 0 {name=l61 lab=d1}
N 1020 80 1020 120 {lab=d1}
N 1020 120 1020 170 {lab=d1}
C {lab_pin.sym} 1020 120 0 0 {name=l62 lab=d1}
N 1220 80 1220 120 {lab=o1}
N 1220 120 1220 170 {lab=o1}
C {lab_pin.sym} 1220 120 0 1 {name=l63 lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M1 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l64 lab=inp}
C {lab_pin.sym} 1020 200 0 1 {name=l65 lab=vssq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M2 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1220 200 0 1 {name=l67 lab=vssq}
T {32u/4u pair: 0.49 mV sigma of threshold difference, in weak inversion for tail headroom at 0.57 V} 1060 240 0 0 0.15 0.15 {}
N 1020 230 1020 300 {lab=tail}
N 1220 230 1220 300 {lab=tail}
N 1020 300 1220 300 {lab=tail}
N 1020 300 1020 370 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=Mt l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l68 lab=nb}
C {lab_pin.sym} 1020 430 0 1 {name=l69 lab=vssq}
C {lab_pin.sym} 1020 400 0 1 {name=l70 lab=vssq}
T {tail twice the bias, 0.17 V across it at ss and -40 C} 1040 420 0 0 0.15 0.15 {}
T {GAIN AND OUTPUT} 1360 -120 0 0 0.3 0.3 {}
N 1220 120 1300 120 {lab=o1}
N 1300 120 1300 50 {lab=o1}
N 1300 50 1380 50 {lab=o1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=M6 l=6u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l71 lab=vddq}
C {lab_pin.sym} 1420 50 0 1 {name=l72 lab=vddq}
N 1420 80 1420 120 {lab=o2}
N 1420 120 1420 170 {lab=o2}
N 1420 120 1540 120 {lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M7 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l73 lab=nb}
C {lab_pin.sym} 1420 230 0 1 {name=l74 lab=vssq}
C {lab_pin.sym} 1420 200 0 1 {name=l75 lab=vssq}
T {3.5u sink: M6 matches a load, so a sink slightly under half the tail centres o2 on the inverter's threshold} 1300 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -40 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -40 0 0 {name=l76 lab=en}
C {lab_pin.sym} 1520 -70 0 1 {name=l77 lab=vddq}
C {lab_pin.sym} 1520 -40 0 1 {name=l78 lab=vddq}
C {lab_pin.sym} 1520 -10 0 1 {name=l79 lab=o2}
T {holds o2 high while off} 1540 -50 0 0 0.15 0.15 {}
C {zq_comparator_inv.sym} 1600 120 0 0 {name=xinv1 wp=1u wn=0.5u c=1f}
C {lab_pin.sym} 1590 70 0 0 {name=l80 lab=vddq}
C {lab_pin.sym} 1590 170 0 0 {name=l81 lab=vssq}
N 1660 120 1710 120 {lab=o3}
C {lab_pin.sym} 1680 120 0 0 {name=l82 lab=o3}
C {zq_comparator_inv.sym} 1600 300 0 0 {name=xinv2 wp=1u wn=0.5u c=1f}
C {lab_pin.sym} 1540 300 0 0 {name=l83 lab=o3}
C {lab_pin.sym} 1590 250 0 0 {name=l84 lab=vddq}
C {lab_pin.sym} 1590 350 0 0 {name=l85 lab=vssq}
N 1660 300 1710 300 {lab=o4}
C {zq_comparator_tg.sym} 1750 120 0 0 {name=xtu1 w=1u}
C {lab_pin.sym} 1750 150 0 0 {name=l86 lab=chopb}
C {lab_pin.sym} 1750 90 0 0 {name=l87 lab=chop}
C {lab_pin.sym} 1730 90 0 0 {name=l88 lab=vddq}
C {lab_pin.sym} 1730 150 0 0 {name=l89 lab=vssq}
C {zq_comparator_tg.sym} 1750 300 0 0 {name=xtu2 w=1u}
C {lab_pin.sym} 1750 330 0 0 {name=l90 lab=chop}
C {lab_pin.sym} 1750 270 0 0 {name=l91 lab=chopb}
C {lab_pin.sym} 1730 270 0 0 {name=l92 lab=vddq}
C {lab_pin.sym} 1730 330 0 0 {name=l93 lab=vssq}
N 1790 120 1850 120 {lab=out}
N 1850 120 1900 120 {lab=out}
N 1790 300 1850 300 {lab=out}
N 1850 300 1850 120 {lab=out}
T {chop high takes the other inverter, so out keeps its sense} 1700 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 270 0 1 {name=l94 lab=rt}
C {lab_pin.sym} 1020 300 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 1420 120 0 1 {name=l96 lab=o2}
C {lab_pin.sym} 1710 300 0 0 {name=l97 lab=o4}
