v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LADDER} 140 -480 0 0 0.3 0.3 {}
T {CODE INVERTERS} 140 420 0 0 0.3 0.3 {}
T {TAP TREE} 380 -480 0 0 0.3 0.3 {}
T {DECOUPLING} 2220 -480 0 0 0.3 0.3 {}
T {144 rppd units W 1u L 0.6u: tap k is (72 + k)/144 of VDDQ, 37 uA at 1.2 V} 140 -440 0 0 0.16 0.16 {}
T {one transmission gate per input and level, code0 next to the ladder} 380 -440 0 0 0.16 0.16 {}
C {iopin.sym} 0 -400 0 0 {name=p8 lab=vddq}
C {iopin.sym} 0 340 0 0 {name=p9 lab=vssq}
C {sg13g2_pr/rppd.sym} 200 -340 0 0 {name=Rtop[8:0] w=1.0e-6 l=0.6e-6 model=rppd body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -370 0 0 {name=l1 lab=vddq,u[8:1]}
C {lab_pin.sym} 200 -310 0 0 {name=l2 lab=u[8:1],t[63]}
T {9 units above tap 63} 220 -350 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=Rtap[62:0] w=1.0e-6 l=0.6e-6 model=rppd body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -70 0 0 {name=l3 lab=t[63:1]}
C {lab_pin.sym} 200 -10 0 0 {name=l4 lab=t[62:0]}
T {63 units between taps} 220 -50 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 200 250 0 0 {name=Rbot[71:0] w=1.0e-6 l=0.6e-6 model=rppd body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 220 0 0 {name=l5 lab=t[0],b[71:1]}
C {lab_pin.sym} 200 280 0 0 {name=l6 lab=b[71:1],vssq}
T {72 units below tap 0} 220 240 0 0 0.16 0.16 {}
C {ipin.sym} 0 440 0 0 {name=p1 lab=code5}
C {ipin.sym} 0 460 0 0 {name=p2 lab=code4}
C {ipin.sym} 0 480 0 0 {name=p3 lab=code3}
C {ipin.sym} 0 500 0 0 {name=p4 lab=code2}
C {ipin.sym} 0 520 0 0 {name=p5 lab=code1}
C {ipin.sym} 0 540 0 0 {name=p6 lab=code0}
C {lab_pin.sym} 40 520 0 0 {name=l85 lab=code5,code4,code3,code2,code1,code0}
N 40 520 60 520 {lab=code5,code4,code3,code2,code1,code0}
N 60 520 60 470 {lab=code5,code4,code3,code2,code1,code0}
N 60 470 80 470 {lab=code5,code4,code3,code2,code1,code0}
N 60 520 60 570 {lab=code5,code4,code3,code2,code1,code0}
N 60 570 80 570 {lab=code5,code4,code3,code2,code1,code0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 470 0 0 {name=Mcode_p[5:0] l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 440 0 1 {name=l7 lab=vddq}
C {lab_pin.sym} 120 470 0 1 {name=l8 lab=vddq}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 570 0 0 {name=Mcode_n[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 600 0 1 {name=l9 lab=vssq}
C {lab_pin.sym} 120 570 0 1 {name=l10 lab=vssq}
N 120 500 120 520 {lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
N 120 520 120 540 {lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
N 120 520 200 520 {lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {lab_pin.sym} 200 520 0 1 {name=l11 lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mlo0_n[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=code0_b}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 2 0 {name=Mlo0_p[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 0 0 1 {name=l14 lab=code0}
C {lab_pin.sym} 480 0 0 0 {name=l15 lab=vddq}
N 420 -30 480 -30 {lab=s0[31:0]}
N 420 30 480 30 {lab=t[62:0:2]}
C {lab_pin.sym} 420 30 0 0 {name=l16 lab=t[62:0:2]}
C {lab_pin.sym} 480 -30 0 1 {name=l17 lab=s0[31:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mhi0_n[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 420 200 0 1 {name=l19 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 2 0 {name=Mhi0_p[31:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=code0_b}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=vddq}
N 420 170 480 170 {lab=s0[31:0]}
N 420 230 480 230 {lab=t[63:1:2]}
C {lab_pin.sym} 420 230 0 0 {name=l22 lab=t[63:1:2]}
C {lab_pin.sym} 480 170 0 1 {name=l23 lab=s0[31:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Mlo1_n[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l24 lab=code1_b}
C {lab_pin.sym} 720 0 0 1 {name=l25 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 2 0 {name=Mlo1_p[15:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=code1}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=vddq}
N 720 -30 780 -30 {lab=s1[15:0]}
N 720 30 780 30 {lab=s0[30:0:2]}
C {lab_pin.sym} 720 30 0 0 {name=l28 lab=s0[30:0:2]}
C {lab_pin.sym} 780 -30 0 1 {name=l29 lab=s1[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Mhi1_n[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l30 lab=code1}
C {lab_pin.sym} 720 200 0 1 {name=l31 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 2 0 {name=Mhi1_p[15:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=code1_b}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=vddq}
N 720 170 780 170 {lab=s1[15:0]}
N 720 230 780 230 {lab=s0[31:1:2]}
C {lab_pin.sym} 720 230 0 0 {name=l34 lab=s0[31:1:2]}
C {lab_pin.sym} 780 170 0 1 {name=l35 lab=s1[15:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mlo2_n[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=code2_b}
C {lab_pin.sym} 1020 0 0 1 {name=l37 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 2 0 {name=Mlo2_p[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 0 0 1 {name=l38 lab=code2}
C {lab_pin.sym} 1080 0 0 0 {name=l39 lab=vddq}
N 1020 -30 1080 -30 {lab=s2[7:0]}
N 1020 30 1080 30 {lab=s1[14:0:2]}
C {lab_pin.sym} 1020 30 0 0 {name=l40 lab=s1[14:0:2]}
C {lab_pin.sym} 1080 -30 0 1 {name=l41 lab=s2[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mhi2_n[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=code2}
C {lab_pin.sym} 1020 200 0 1 {name=l43 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 2 0 {name=Mhi2_p[7:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 200 0 1 {name=l44 lab=code2_b}
C {lab_pin.sym} 1080 200 0 0 {name=l45 lab=vddq}
N 1020 170 1080 170 {lab=s2[7:0]}
N 1020 230 1080 230 {lab=s1[15:1:2]}
C {lab_pin.sym} 1020 230 0 0 {name=l46 lab=s1[15:1:2]}
C {lab_pin.sym} 1080 170 0 1 {name=l47 lab=s2[7:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mlo3_n[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l48 lab=code3_b}
C {lab_pin.sym} 1320 0 0 1 {name=l49 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 2 0 {name=Mlo3_p[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 1 {name=l50 lab=code3}
C {lab_pin.sym} 1380 0 0 0 {name=l51 lab=vddq}
N 1320 -30 1380 -30 {lab=s3[3:0]}
N 1320 30 1380 30 {lab=s2[6:0:2]}
C {lab_pin.sym} 1320 30 0 0 {name=l52 lab=s2[6:0:2]}
C {lab_pin.sym} 1380 -30 0 1 {name=l53 lab=s3[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mhi3_n[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=code3}
C {lab_pin.sym} 1320 200 0 1 {name=l55 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 2 0 {name=Mhi3_p[3:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 200 0 1 {name=l56 lab=code3_b}
C {lab_pin.sym} 1380 200 0 0 {name=l57 lab=vddq}
N 1320 170 1380 170 {lab=s3[3:0]}
N 1320 230 1380 230 {lab=s2[7:1:2]}
C {lab_pin.sym} 1320 230 0 0 {name=l58 lab=s2[7:1:2]}
C {lab_pin.sym} 1380 170 0 1 {name=l59 lab=s3[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mlo4_n[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=code4_b}
C {lab_pin.sym} 1620 0 0 1 {name=l61 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 2 0 {name=Mlo4_p[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 0 0 1 {name=l62 lab=code4}
C {lab_pin.sym} 1680 0 0 0 {name=l63 lab=vddq}
N 1620 -30 1680 -30 {lab=s4[1:0]}
N 1620 30 1680 30 {lab=s3[2:0:2]}
C {lab_pin.sym} 1620 30 0 0 {name=l64 lab=s3[2:0:2]}
C {lab_pin.sym} 1680 -30 0 1 {name=l65 lab=s4[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mhi4_n[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l66 lab=code4}
C {lab_pin.sym} 1620 200 0 1 {name=l67 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 2 0 {name=Mhi4_p[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 200 0 1 {name=l68 lab=code4_b}
C {lab_pin.sym} 1680 200 0 0 {name=l69 lab=vddq}
N 1620 170 1680 170 {lab=s4[1:0]}
N 1620 230 1680 230 {lab=s3[3:1:2]}
C {lab_pin.sym} 1620 230 0 0 {name=l70 lab=s3[3:1:2]}
C {lab_pin.sym} 1680 170 0 1 {name=l71 lab=s4[1:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=Mlo5_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l72 lab=code5_b}
C {lab_pin.sym} 1920 0 0 1 {name=l73 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 2 0 {name=Mlo5_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 0 0 1 {name=l74 lab=code5}
C {lab_pin.sym} 1980 0 0 0 {name=l75 lab=vddq}
N 1920 30 1980 30 {lab=s4[0]}
C {lab_pin.sym} 1920 30 0 0 {name=l76 lab=s4[0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 0 {name=Mhi5_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l77 lab=code5}
C {lab_pin.sym} 1920 200 0 1 {name=l78 lab=vssq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 2 0 {name=Mhi5_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 200 0 1 {name=l79 lab=code5_b}
C {lab_pin.sym} 1980 200 0 0 {name=l80 lab=vddq}
N 1920 230 1980 230 {lab=s4[1]}
C {lab_pin.sym} 1920 230 0 0 {name=l81 lab=s4[1]}
N 1920 -30 1980 -30 {lab=vref}
N 1980 -30 2100 -30 {lab=vref}
N 1920 170 1980 170 {lab=vref}
N 1980 170 2100 170 {lab=vref}
N 2100 170 2100 -30 {lab=vref}
N 2100 -30 2240 -30 {lab=vref}
N 2240 -30 2320 -30 {lab=vref}
N 2320 -30 2400 -30 {lab=vref}
N 2400 -30 2500 -30 {lab=vref}
C {opin.sym} 2500 -30 0 0 {name=p7 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 2240 -60 2 0 {name=Cdq model=cap_cmim w=30e-6 l=30e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 2240 -90 0 0 {name=l82 lab=vddq}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=Cds model=cap_cmim w=30e-6 l=30e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 2400 30 0 0 {name=l83 lab=vssq}
T {13.5 pF, seven units to VDDQ and three to VSSQ, so vref follows 0.7 of VDDQ ripple like a tap near the POD centre} 2220 60 0 0 0.16 0.16 {}
C {capa.sym} 2320 0 0 0 {name=Cwire_vref m=1 value=10f}
C {lab_pin.sym} 2320 30 0 0 {name=l84 lab=vssq}
T {estimated wire load} 2300 90 0 0 0.16 0.16 {}
