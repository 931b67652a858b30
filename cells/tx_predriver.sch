v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {POD pre-driver: NAND per pull-up leg, NOR per pull-down leg, each side engages after the other is released} 0 -1500 0 0 0.4 0.4 {}
T {gate 7 drives the base leg; fingers 4 to 6 take one, two and four finger-4 gates, as their legs do} 0 -1440 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1000 0 0 {name=p1 lab=d}
C {ipin.sym} 0 -960 0 0 {name=p2 lab=odt}
C {ipin.sym} 0 -800 0 0 {name=p3 lab=pu_on}
C {ipin.sym} 0 -760 0 0 {name=p4 lab=pd_on}
C {ipin.sym} 0 -720 0 0 {name=p5 lab=pu_code[6:0]}
C {ipin.sym} 0 -680 0 0 {name=p6 lab=pd_code[6:0]}
C {opin.sym} 2000 -1250 0 0 {name=p7 lab=pu_g[7:0]}
C {opin.sym} 2000 -1200 0 0 {name=p8 lab=pd_g[7:0]}
C {iopin.sym} 0 -300 0 0 {name=p9 lab=vddq}
C {iopin.sym} 0 -260 0 0 {name=p10 lab=vssq}
T {DATA AND BREAK-BEFORE-MAKE} 0 -1180 0 0 0.3 0.3 {}
N 0 -1000 140 -1000 {lab=d}
N 0 -960 140 -960 {lab=odt}
C {tx_predriver_nor.sym} 200 -980 0 0 {name=xnorx wp=8u wn=3u c=2f}
C {lab_pin.sym} 180 -1030 0 0 {name=l1 lab=vddq}
C {lab_pin.sym} 180 -930 0 0 {name=l2 lab=vssq}
T {8u/3u for the wider xnorup. odt holds x low, so the pull-down never engages} 120 -900 0 0 0.15 0.15 {}
N 260 -980 300 -980 {lab=x}
N 300 -980 340 -980 {lab=x}
N 300 -980 300 -1120 {lab=x}
N 300 -1120 540 -1120 {lab=x}
C {lab_pin.sym} 300 -980 0 0 {name=l3 lab=x}
C {tx_predriver_inv.sym} 400 -980 0 0 {name=xinvn wp=3u wn=1.5u c=1f}
C {lab_pin.sym} 390 -1030 0 0 {name=l4 lab=vddq}
C {lab_pin.sym} 390 -930 0 0 {name=l5 lab=vssq}
N 460 -980 500 -980 {lab=xn}
N 500 -980 540 -980 {lab=xn}
C {lab_pin.sym} 500 -980 0 0 {name=l6 lab=xn}
C {tx_predriver_inv.sym} 600 -980 0 0 {name=xinvd wp=4u wn=2u c=1f}
C {lab_pin.sym} 590 -1030 0 0 {name=l7 lab=vddq}
C {lab_pin.sym} 590 -930 0 0 {name=l8 lab=vssq}
T {two inverters hold the pull-down release back, since the POD rising edge starts when it lets go. xinvn at 3u/1.5u sets the far-end duty cycle at ss} 440 -900 0 0 0.15 0.15 {}
C {tx_predriver_nor.sym} 600 -1100 0 0 {name=xnorup wp=16u wn=6u c=6f}
C {lab_pin.sym} 540 -1080 0 0 {name=l9 lab=pd_g[7]}
C {lab_pin.sym} 580 -1150 0 0 {name=l10 lab=vddq}
C {lab_pin.sym} 580 -1050 0 0 {name=l11 lab=vssq}
N 660 -1100 760 -1100 {lab=upgo}
C {lab_pin.sym} 760 -1100 0 1 {name=l12 lab=upgo}
T {16u/6u: upgo carries fifteen NAND inputs, rises only once x and the base pull-down gate are low} 680 -1160 0 0 0.15 0.15 {}
N 660 -980 700 -980 {lab=xd}
N 700 -980 700 -920 {lab=xd}
N 700 -920 760 -920 {lab=xd}
C {lab_pin.sym} 700 -980 0 1 {name=l13 lab=xd}
C {tx_predriver_nand.sym} 820 -940 0 0 {name=xnanddn wp=6u wn=9u c=6f}
C {lab_pin.sym} 760 -960 0 0 {name=l14 lab=pu_g[7]}
C {lab_pin.sym} 800 -990 0 0 {name=l15 lab=vddq}
C {lab_pin.sym} 800 -890 0 0 {name=l16 lab=vssq}
N 880 -940 960 -940 {lab=dngo_b}
C {lab_pin.sym} 960 -940 0 1 {name=l17 lab=dngo_b}
T {6u/9u: dngo_b carries fifteen NOR inputs, falls only once xd and the base pull-up gate are high} 840 -880 0 0 0.15 0.15 {}
T {FINGER ENABLES} 0 -860 0 0 0.3 0.3 {}
C {tx_predriver_code.sym} 200 -600 0 0 {name=xcode[6:0] w=0.3u}
C {lab_pin.sym} 130 -630 0 0 {name=l18 lab=pu_on}
C {lab_pin.sym} 130 -610 0 0 {name=l19 lab=pu_code[6:0]}
C {lab_pin.sym} 130 -590 0 0 {name=l20 lab=pd_on}
C {lab_pin.sym} 130 -570 0 0 {name=l21 lab=pd_code[6:0]}
C {lab_pin.sym} 270 -620 0 1 {name=l22 lab=puen[6:0]}
C {lab_pin.sym} 270 -580 0 1 {name=l23 lab=pdenb[6:0]}
C {lab_pin.sym} 200 -670 0 0 {name=l24 lab=vddq}
C {lab_pin.sym} 200 -530 0 0 {name=l25 lab=vssq}
C {tx_predriver_inv.sym} 400 -450 0 0 {name=xinvpd wp=0.6u wn=0.3u c=1f}
C {lab_pin.sym} 340 -450 0 0 {name=l26 lab=pd_on}
C {lab_pin.sym} 460 -450 0 1 {name=l27 lab=pdenb7}
C {lab_pin.sym} 390 -500 0 0 {name=l28 lab=vddq}
C {lab_pin.sym} 390 -400 0 0 {name=l29 lab=vssq}
T {the base legs follow pu_on and pd_on alone} 300 -380 0 0 0.15 0.15 {}
T {PULL-UP LEG GATES} 1200 -1300 0 0 0.3 0.3 {}
C {tx_predriver_nand.sym} 1300 -1200 0 0 {name=xnu7 wp=7u wn=6u c=3f}
C {lab_pin.sym} 1240 -1220 0 0 {name=l30 lab=upgo}
C {lab_pin.sym} 1240 -1180 0 0 {name=l31 lab=pu_on}
C {lab_pin.sym} 1360 -1200 0 1 {name=l32 lab=pu_g[7]}
C {lab_pin.sym} 1280 -1250 0 0 {name=l33 lab=vddq}
C {lab_pin.sym} 1280 -1150 0 0 {name=l34 lab=vssq}
T {7u/6u: pu_g7 carries the 13u base PMOS and the 15u dngo_b input} 1380 -1220 0 0 0.15 0.15 {}
C {tx_predriver_nand.sym} 1300 -1080 0 0 {name=xnu6[3:0] wp=1.72u wn=1.38u c=1f}
C {lab_pin.sym} 1240 -1100 0 0 {name=l35 lab=upgo}
C {lab_pin.sym} 1240 -1060 0 0 {name=l36 lab=puen[6]}
C {lab_pin.sym} 1360 -1080 0 1 {name=l37 lab=pu_g[6]}
C {lab_pin.sym} 1280 -1130 0 0 {name=l38 lab=vddq}
C {lab_pin.sym} 1280 -1030 0 0 {name=l39 lab=vssq}
C {tx_predriver_nand.sym} 1300 -960 0 0 {name=xnu5[1:0] wp=1.72u wn=1.38u c=1f}
C {lab_pin.sym} 1240 -980 0 0 {name=l40 lab=upgo}
C {lab_pin.sym} 1240 -940 0 0 {name=l41 lab=puen[5]}
C {lab_pin.sym} 1360 -960 0 1 {name=l42 lab=pu_g[5]}
C {lab_pin.sym} 1280 -1010 0 0 {name=l43 lab=vddq}
C {lab_pin.sym} 1280 -910 0 0 {name=l44 lab=vssq}
C {tx_predriver_nand.sym} 1300 -840 0 0 {name=xnu4 wp=1.72u wn=1.38u c=1f}
C {lab_pin.sym} 1240 -860 0 0 {name=l45 lab=upgo}
C {lab_pin.sym} 1240 -820 0 0 {name=l46 lab=puen[4]}
C {lab_pin.sym} 1360 -840 0 1 {name=l47 lab=pu_g[4]}
C {lab_pin.sym} 1280 -890 0 0 {name=l48 lab=vddq}
C {lab_pin.sym} 1280 -790 0 0 {name=l49 lab=vssq}
T {gates scale with the leg they drive, down to minimum size} 1380 -860 0 0 0.15 0.15 {}
C {tx_predriver_nand.sym} 1300 -720 0 0 {name=xnu3 wp=0.86u wn=0.69u c=1f}
C {lab_pin.sym} 1240 -740 0 0 {name=l50 lab=upgo}
C {lab_pin.sym} 1240 -700 0 0 {name=l51 lab=puen[3]}
C {lab_pin.sym} 1360 -720 0 1 {name=l52 lab=pu_g[3]}
C {lab_pin.sym} 1280 -770 0 0 {name=l53 lab=vddq}
C {lab_pin.sym} 1280 -670 0 0 {name=l54 lab=vssq}
C {tx_predriver_nand.sym} 1300 -600 0 0 {name=xnu2 wp=0.43u wn=0.34u c=1f}
C {lab_pin.sym} 1240 -620 0 0 {name=l55 lab=upgo}
C {lab_pin.sym} 1240 -580 0 0 {name=l56 lab=puen[2]}
C {lab_pin.sym} 1360 -600 0 1 {name=l57 lab=pu_g[2]}
C {lab_pin.sym} 1280 -650 0 0 {name=l58 lab=vddq}
C {lab_pin.sym} 1280 -550 0 0 {name=l59 lab=vssq}
C {tx_predriver_nand.sym} 1300 -480 0 0 {name=xnu1 wp=0.3u wn=0.3u c=1f}
C {lab_pin.sym} 1240 -500 0 0 {name=l60 lab=upgo}
C {lab_pin.sym} 1240 -460 0 0 {name=l61 lab=puen[1]}
C {lab_pin.sym} 1360 -480 0 1 {name=l62 lab=pu_g[1]}
C {lab_pin.sym} 1280 -530 0 0 {name=l63 lab=vddq}
C {lab_pin.sym} 1280 -430 0 0 {name=l64 lab=vssq}
C {tx_predriver_nand.sym} 1300 -360 0 0 {name=xnu0 wp=0.3u wn=0.3u c=1f}
C {lab_pin.sym} 1240 -380 0 0 {name=l65 lab=upgo}
C {lab_pin.sym} 1240 -340 0 0 {name=l66 lab=puen[0]}
C {lab_pin.sym} 1360 -360 0 1 {name=l67 lab=pu_g[0]}
C {lab_pin.sym} 1280 -410 0 0 {name=l68 lab=vddq}
C {lab_pin.sym} 1280 -310 0 0 {name=l69 lab=vssq}
T {PULL-DOWN LEG GATES} 1700 -1300 0 0 0.3 0.3 {}
C {tx_predriver_nor.sym} 1800 -1200 0 0 {name=xnd7 wp=12u wn=5u c=3f}
C {lab_pin.sym} 1740 -1220 0 0 {name=l70 lab=dngo_b}
C {lab_pin.sym} 1740 -1180 0 0 {name=l71 lab=pdenb7}
C {lab_pin.sym} 1860 -1200 0 1 {name=l72 lab=pd_g[7]}
C {lab_pin.sym} 1780 -1250 0 0 {name=l73 lab=vddq}
C {lab_pin.sym} 1780 -1150 0 0 {name=l74 lab=vssq}
T {12u/5u: pd_g7 carries the 5u base NMOS and the 22u upgo input} 1880 -1220 0 0 0.15 0.15 {}
C {tx_predriver_nor.sym} 1800 -1080 0 0 {name=xnd6[3:0] wp=2.75u wn=0.86u c=1f}
C {lab_pin.sym} 1740 -1100 0 0 {name=l75 lab=dngo_b}
C {lab_pin.sym} 1740 -1060 0 0 {name=l76 lab=pdenb[6]}
C {lab_pin.sym} 1860 -1080 0 1 {name=l77 lab=pd_g[6]}
C {lab_pin.sym} 1780 -1130 0 0 {name=l78 lab=vddq}
C {lab_pin.sym} 1780 -1030 0 0 {name=l79 lab=vssq}
C {tx_predriver_nor.sym} 1800 -960 0 0 {name=xnd5[1:0] wp=2.75u wn=0.86u c=1f}
C {lab_pin.sym} 1740 -980 0 0 {name=l80 lab=dngo_b}
C {lab_pin.sym} 1740 -940 0 0 {name=l81 lab=pdenb[5]}
C {lab_pin.sym} 1860 -960 0 1 {name=l82 lab=pd_g[5]}
C {lab_pin.sym} 1780 -1010 0 0 {name=l83 lab=vddq}
C {lab_pin.sym} 1780 -910 0 0 {name=l84 lab=vssq}
C {tx_predriver_nor.sym} 1800 -840 0 0 {name=xnd4 wp=2.75u wn=0.86u c=1f}
C {lab_pin.sym} 1740 -860 0 0 {name=l85 lab=dngo_b}
C {lab_pin.sym} 1740 -820 0 0 {name=l86 lab=pdenb[4]}
C {lab_pin.sym} 1860 -840 0 1 {name=l87 lab=pd_g[4]}
C {lab_pin.sym} 1780 -890 0 0 {name=l88 lab=vddq}
C {lab_pin.sym} 1780 -790 0 0 {name=l89 lab=vssq}
C {tx_predriver_nor.sym} 1800 -720 0 0 {name=xnd3 wp=1.38u wn=0.43u c=1f}
C {lab_pin.sym} 1740 -740 0 0 {name=l90 lab=dngo_b}
C {lab_pin.sym} 1740 -700 0 0 {name=l91 lab=pdenb[3]}
C {lab_pin.sym} 1860 -720 0 1 {name=l92 lab=pd_g[3]}
C {lab_pin.sym} 1780 -770 0 0 {name=l93 lab=vddq}
C {lab_pin.sym} 1780 -670 0 0 {name=l94 lab=vssq}
C {tx_predriver_nor.sym} 1800 -600 0 0 {name=xnd2 wp=0.69u wn=0.3u c=1f}
C {lab_pin.sym} 1740 -620 0 0 {name=l95 lab=dngo_b}
C {lab_pin.sym} 1740 -580 0 0 {name=l96 lab=pdenb[2]}
C {lab_pin.sym} 1860 -600 0 1 {name=l97 lab=pd_g[2]}
C {lab_pin.sym} 1780 -650 0 0 {name=l98 lab=vddq}
C {lab_pin.sym} 1780 -550 0 0 {name=l99 lab=vssq}
C {tx_predriver_nor.sym} 1800 -480 0 0 {name=xnd1 wp=0.34u wn=0.3u c=1f}
C {lab_pin.sym} 1740 -500 0 0 {name=l100 lab=dngo_b}
C {lab_pin.sym} 1740 -460 0 0 {name=l101 lab=pdenb[1]}
C {lab_pin.sym} 1860 -480 0 1 {name=l102 lab=pd_g[1]}
C {lab_pin.sym} 1780 -530 0 0 {name=l103 lab=vddq}
C {lab_pin.sym} 1780 -430 0 0 {name=l104 lab=vssq}
C {tx_predriver_nor.sym} 1800 -360 0 0 {name=xnd0 wp=0.3u wn=0.3u c=1f}
C {lab_pin.sym} 1740 -380 0 0 {name=l105 lab=dngo_b}
C {lab_pin.sym} 1740 -340 0 0 {name=l106 lab=pdenb[0]}
C {lab_pin.sym} 1860 -360 0 1 {name=l107 lab=pd_g[0]}
C {lab_pin.sym} 1780 -410 0 0 {name=l108 lab=vddq}
C {lab_pin.sym} 1780 -310 0 0 {name=l109 lab=vssq}
