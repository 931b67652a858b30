v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -900 0 0 {name=p1 lab=pu_g6}
C {ipin.sym} -200 -860 0 0 {name=p2 lab=pu_g5}
C {ipin.sym} -200 -820 0 0 {name=p3 lab=pu_g4}
C {ipin.sym} -200 -780 0 0 {name=p4 lab=pu_g3}
C {ipin.sym} -200 -740 0 0 {name=p5 lab=pu_g2}
C {ipin.sym} -200 -700 0 0 {name=p6 lab=pu_g1}
C {ipin.sym} -200 -660 0 0 {name=p7 lab=pu_g0}
C {ipin.sym} -200 -620 0 0 {name=p8 lab=pd_g6}
C {ipin.sym} -200 -580 0 0 {name=p9 lab=pd_g5}
C {ipin.sym} -200 -540 0 0 {name=p10 lab=pd_g4}
C {ipin.sym} -200 -500 0 0 {name=p11 lab=pd_g3}
C {ipin.sym} -200 -460 0 0 {name=p12 lab=pd_g2}
C {ipin.sym} -200 -420 0 0 {name=p13 lab=pd_g1}
C {ipin.sym} -200 -380 0 0 {name=p14 lab=pd_g0}
C {iopin.sym} -200 -340 0 0 {name=p15 lab=pad}
C {iopin.sym} -200 -300 0 0 {name=p16 lab=vddq}
C {iopin.sym} -200 -260 0 0 {name=p17 lab=vssq}
T {240 ohm POD slice: base leg and six binary fingers per side, half of each leg in rsil} -200 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -900 0 0 {name=Mpu6 l=0.13u w=13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -870 0 0 {name=l1 lab=pu_n6}
C {lab_pin.sym} 380 -900 0 0 {name=l2 lab=pu_g6}
C {lab_pin.sym} 420 -930 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 420 -900 0 0 {name=l4 lab=vddq}
T {W 13u: base leg, transistor half of the 398 ohm base leg at tt} 460 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 400 -700 0 0 {name=Rpu6 w=2e-6 l=55.85e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -730 0 0 {name=l5 lab=pu_n6}
C {lab_pin.sym} 400 -670 0 0 {name=l6 lab=pad}
T {199 ohm: rsil half of the leg, keeps it linear to the pad} 460 -710 0 0 0.15 0.15 {}
C {capa.sym} 400 -500 0 0 {name=Cwire_pu6 m=1 value=1f}
C {lab_pin.sym} 400 -530 0 0 {name=l7 lab=pu_n6}
C {lab_pin.sym} 400 -470 0 0 {name=l8 lab=vssq}
T {estimated wire load} 460 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mpu5 l=0.13u w=9.02u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=pu_n5}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=pu_g5}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=vddq}
T {W 9.02u: finger 5, 68.80 % of the base} 460 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 920 -900 0 0 {name=Rpu5 w=2e-6 l=81.76e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -930 0 0 {name=l13 lab=pu_n5}
C {lab_pin.sym} 920 -870 0 0 {name=l14 lab=pad}
T {289 ohm: rsil half of the leg, keeps it linear to the pad} 980 -910 0 0 0.15 0.15 {}
C {capa.sym} 920 -700 0 0 {name=Cwire_pu5 m=1 value=1f}
C {lab_pin.sym} 920 -730 0 0 {name=l15 lab=pu_n5}
C {lab_pin.sym} 920 -670 0 0 {name=l16 lab=vssq}
T {estimated wire load} 980 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=Mpu4 l=0.13u w=4.49u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -470 0 0 {name=l17 lab=pu_n4}
C {lab_pin.sym} 900 -500 0 0 {name=l18 lab=pu_g4}
C {lab_pin.sym} 940 -530 0 0 {name=l19 lab=vddq}
C {lab_pin.sym} 940 -500 0 0 {name=l20 lab=vddq}
T {W 4.49u: finger 4, 34.40 % of the base} 980 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 920 -300 0 0 {name=Rpu4 w=1e-6 l=82.17e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -330 0 0 {name=l21 lab=pu_n4}
C {lab_pin.sym} 920 -270 0 0 {name=l22 lab=pad}
T {578 ohm: rsil half of the leg, keeps it linear to the pad} 980 -310 0 0 0.15 0.15 {}
C {capa.sym} 1440 -900 0 0 {name=Cwire_pu4 m=1 value=1f}
C {lab_pin.sym} 1440 -930 0 0 {name=l23 lab=pu_n4}
C {lab_pin.sym} 1440 -870 0 0 {name=l24 lab=vssq}
T {estimated wire load} 1500 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -700 0 0 {name=Mpu3 l=0.13u w=2.19u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -670 0 0 {name=l25 lab=pu_n3}
C {lab_pin.sym} 1420 -700 0 0 {name=l26 lab=pu_g3}
C {lab_pin.sym} 1460 -730 0 0 {name=l27 lab=vddq}
C {lab_pin.sym} 1460 -700 0 0 {name=l28 lab=vddq}
T {W 2.19u: finger 3, 17.20 % of the base} 1500 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1440 -500 0 0 {name=Rpu3 w=0.5e-6 l=82.98e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -530 0 0 {name=l29 lab=pu_n3}
C {lab_pin.sym} 1440 -470 0 0 {name=l30 lab=pad}
T {1157 ohm: rsil half of the leg, keeps it linear to the pad} 1500 -510 0 0 0.15 0.15 {}
C {capa.sym} 1440 -300 0 0 {name=Cwire_pu3 m=1 value=0.5f}
C {lab_pin.sym} 1440 -330 0 0 {name=l31 lab=pu_n3}
C {lab_pin.sym} 1440 -270 0 0 {name=l32 lab=vssq}
T {estimated wire load} 1500 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -900 0 0 {name=Mpu2 l=0.13u w=1.07u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -870 0 0 {name=l33 lab=pu_n2}
C {lab_pin.sym} 1940 -900 0 0 {name=l34 lab=pu_g2}
C {lab_pin.sym} 1980 -930 0 0 {name=l35 lab=vddq}
C {lab_pin.sym} 1980 -900 0 0 {name=l36 lab=vddq}
T {W 1.07u: finger 2, 8.60 % of the base} 2020 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 1960 -700 0 0 {name=Rpu2 w=0.5e-6 l=167.28e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -730 0 0 {name=l37 lab=pu_n2}
C {lab_pin.sym} 1960 -670 0 0 {name=l38 lab=pad}
T {2314 ohm: rsil half of the leg, keeps it linear to the pad} 2020 -710 0 0 0.15 0.15 {}
C {capa.sym} 1960 -500 0 0 {name=Cwire_pu2 m=1 value=0.5f}
C {lab_pin.sym} 1960 -530 0 0 {name=l39 lab=pu_n2}
C {lab_pin.sym} 1960 -470 0 0 {name=l40 lab=vssq}
T {estimated wire load} 2020 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=Mpu1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -270 0 0 {name=l41 lab=pu_n1}
C {lab_pin.sym} 1940 -300 0 0 {name=l42 lab=pu_g1}
C {lab_pin.sym} 1980 -330 0 0 {name=l43 lab=vddq}
C {lab_pin.sym} 1980 -300 0 0 {name=l44 lab=vddq}
T {W 0.517u: finger 1, 4.30 % of the base} 2020 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 2480 -900 0 0 {name=Rpu1 w=0.5e-6 l=335.86e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -930 0 0 {name=l45 lab=pu_n1}
C {lab_pin.sym} 2480 -870 0 0 {name=l46 lab=pad}
T {4628 ohm: rsil half of the leg, keeps it linear to the pad} 2540 -910 0 0 0.15 0.15 {}
C {capa.sym} 2480 -700 0 0 {name=Cwire_pu1 m=1 value=0.5f}
C {lab_pin.sym} 2480 -730 0 0 {name=l47 lab=pu_n1}
C {lab_pin.sym} 2480 -670 0 0 {name=l48 lab=vssq}
T {estimated wire load} 2540 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -500 0 0 {name=Mpu0 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -470 0 0 {name=l49 lab=pu_n0}
C {lab_pin.sym} 2460 -500 0 0 {name=l50 lab=pu_g0}
C {lab_pin.sym} 2500 -530 0 0 {name=l51 lab=vddq}
C {lab_pin.sym} 2500 -500 0 0 {name=l52 lab=vddq}
T {W 0.241u: finger 0, 2.15 % of the base} 2540 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 2480 -300 0 0 {name=Rpu0 w=0.5e-6 l=673.04e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -330 0 0 {name=l53 lab=pu_n0}
C {lab_pin.sym} 2480 -270 0 0 {name=l54 lab=pad}
T {9256 ohm: rsil half of the leg, keeps it linear to the pad} 2540 -310 0 0 0.15 0.15 {}
C {capa.sym} 3000 -900 0 0 {name=Cwire_pu0 m=1 value=0.5f}
C {lab_pin.sym} 3000 -930 0 0 {name=l55 lab=pu_n0}
C {lab_pin.sym} 3000 -870 0 0 {name=l56 lab=vssq}
T {estimated wire load} 3060 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 3520 -900 0 0 {name=Rpd6 w=2e-6 l=55.85e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -930 0 0 {name=l57 lab=pad}
C {lab_pin.sym} 3520 -870 0 0 {name=l58 lab=pd_n6}
T {199 ohm: rsil half of the leg, keeps it linear to the pad} 3580 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 -700 0 0 {name=Mpd6 l=0.13u w=5.05u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -730 0 0 {name=l59 lab=pd_n6}
C {lab_pin.sym} 3500 -700 0 0 {name=l60 lab=pd_g6}
C {lab_pin.sym} 3540 -670 0 0 {name=l61 lab=vssq}
C {lab_pin.sym} 3540 -700 0 0 {name=l62 lab=vssq}
T {W 5.05u: base leg, transistor half of the 398 ohm base leg at tt} 3580 -710 0 0 0.15 0.15 {}
C {capa.sym} 3520 -500 0 0 {name=Cwire_pd6 m=1 value=1f}
C {lab_pin.sym} 3520 -530 0 0 {name=l63 lab=pd_n6}
C {lab_pin.sym} 3520 -470 0 0 {name=l64 lab=vssq}
T {estimated wire load} 3580 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 3520 -300 0 0 {name=Rpd5 w=2e-6 l=81.76e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -330 0 0 {name=l65 lab=pad}
C {lab_pin.sym} 3520 -270 0 0 {name=l66 lab=pd_n5}
T {289 ohm: rsil half of the leg, keeps it linear to the pad} 3580 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -900 0 0 {name=Mpd5 l=0.13u w=3.58u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 -930 0 0 {name=l67 lab=pd_n5}
C {lab_pin.sym} 4020 -900 0 0 {name=l68 lab=pd_g5}
C {lab_pin.sym} 4060 -870 0 0 {name=l69 lab=vssq}
C {lab_pin.sym} 4060 -900 0 0 {name=l70 lab=vssq}
T {W 3.58u L 0.13u: finger 5, 68.80 % of the base} 4100 -910 0 0 0.15 0.15 {}
C {capa.sym} 4040 -700 0 0 {name=Cwire_pd5 m=1 value=1f}
C {lab_pin.sym} 4040 -730 0 0 {name=l71 lab=pd_n5}
C {lab_pin.sym} 4040 -670 0 0 {name=l72 lab=vssq}
T {estimated wire load} 4100 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 4040 -500 0 0 {name=Rpd4 w=1e-6 l=82.17e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4040 -530 0 0 {name=l73 lab=pad}
C {lab_pin.sym} 4040 -470 0 0 {name=l74 lab=pd_n4}
T {578 ohm: rsil half of the leg, keeps it linear to the pad} 4100 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4040 -300 0 0 {name=Mpd4 l=0.13u w=1.79u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 -330 0 0 {name=l75 lab=pd_n4}
C {lab_pin.sym} 4020 -300 0 0 {name=l76 lab=pd_g4}
C {lab_pin.sym} 4060 -270 0 0 {name=l77 lab=vssq}
C {lab_pin.sym} 4060 -300 0 0 {name=l78 lab=vssq}
T {W 1.79u L 0.13u: finger 4, 34.40 % of the base} 4100 -310 0 0 0.15 0.15 {}
C {capa.sym} 4560 -900 0 0 {name=Cwire_pd4 m=1 value=1f}
C {lab_pin.sym} 4560 -930 0 0 {name=l79 lab=pd_n4}
C {lab_pin.sym} 4560 -870 0 0 {name=l80 lab=vssq}
T {estimated wire load} 4620 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 4560 -700 0 0 {name=Rpd3 w=0.5e-6 l=82.98e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4560 -730 0 0 {name=l81 lab=pad}
C {lab_pin.sym} 4560 -670 0 0 {name=l82 lab=pd_n3}
T {1157 ohm: rsil half of the leg, keeps it linear to the pad} 4620 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 -500 0 0 {name=Mpd3 l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -530 0 0 {name=l83 lab=pd_n3}
C {lab_pin.sym} 4540 -500 0 0 {name=l84 lab=pd_g3}
C {lab_pin.sym} 4580 -470 0 0 {name=l85 lab=vssq}
C {lab_pin.sym} 4580 -500 0 0 {name=l86 lab=vssq}
T {W 0.942u L 0.13u: finger 3, 17.20 % of the base} 4620 -510 0 0 0.15 0.15 {}
C {capa.sym} 4560 -300 0 0 {name=Cwire_pd3 m=1 value=0.5f}
C {lab_pin.sym} 4560 -330 0 0 {name=l87 lab=pd_n3}
C {lab_pin.sym} 4560 -270 0 0 {name=l88 lab=vssq}
T {estimated wire load} 4620 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 5080 -900 0 0 {name=Rpd2 w=0.5e-6 l=167.28e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5080 -930 0 0 {name=l89 lab=pad}
C {lab_pin.sym} 5080 -870 0 0 {name=l90 lab=pd_n2}
T {2314 ohm: rsil half of the leg, keeps it linear to the pad} 5140 -910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5080 -700 0 0 {name=Mpd2 l=0.13u w=0.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5100 -730 0 0 {name=l91 lab=pd_n2}
C {lab_pin.sym} 5060 -700 0 0 {name=l92 lab=pd_g2}
C {lab_pin.sym} 5100 -670 0 0 {name=l93 lab=vssq}
C {lab_pin.sym} 5100 -700 0 0 {name=l94 lab=vssq}
T {W 0.51u L 0.13u: finger 2, 8.60 % of the base} 5140 -710 0 0 0.15 0.15 {}
C {capa.sym} 5080 -500 0 0 {name=Cwire_pd2 m=1 value=0.5f}
C {lab_pin.sym} 5080 -530 0 0 {name=l95 lab=pd_n2}
C {lab_pin.sym} 5080 -470 0 0 {name=l96 lab=vssq}
T {estimated wire load} 5140 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 5080 -300 0 0 {name=Rpd1 w=0.5e-6 l=335.86e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5080 -330 0 0 {name=l97 lab=pad}
C {lab_pin.sym} 5080 -270 0 0 {name=l98 lab=pd_n1}
T {4628 ohm: rsil half of the leg, keeps it linear to the pad} 5140 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -900 0 0 {name=Mpd1 l=0.13u w=0.24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -930 0 0 {name=l99 lab=pd_n1}
C {lab_pin.sym} 5580 -900 0 0 {name=l100 lab=pd_g1}
C {lab_pin.sym} 5620 -870 0 0 {name=l101 lab=vssq}
C {lab_pin.sym} 5620 -900 0 0 {name=l102 lab=vssq}
T {W 0.243u L 0.13u: finger 1, 4.30 % of the base} 5660 -910 0 0 0.15 0.15 {}
C {capa.sym} 5600 -700 0 0 {name=Cwire_pd1 m=1 value=0.5f}
C {lab_pin.sym} 5600 -730 0 0 {name=l103 lab=pd_n1}
C {lab_pin.sym} 5600 -670 0 0 {name=l104 lab=vssq}
T {estimated wire load} 5660 -710 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 5600 -500 0 0 {name=Rpd0 w=0.5e-6 l=673.04e-6 model=rsil body=vssq spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -530 0 0 {name=l105 lab=pad}
C {lab_pin.sym} 5600 -470 0 0 {name=l106 lab=pd_n0}
T {9256 ohm: rsil half of the leg, keeps it linear to the pad} 5660 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -300 0 0 {name=Mpd0 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -330 0 0 {name=l107 lab=pd_n0}
C {lab_pin.sym} 5580 -300 0 0 {name=l108 lab=pd_g0}
C {lab_pin.sym} 5620 -270 0 0 {name=l109 lab=vssq}
C {lab_pin.sym} 5620 -300 0 0 {name=l110 lab=vssq}
T {W 0.15u L 0.3u: finger 0, 2.15 % of the base} 5660 -310 0 0 0.15 0.15 {}
C {capa.sym} 6120 -900 0 0 {name=Cwire_pd0 m=1 value=0.5f}
C {lab_pin.sym} 6120 -930 0 0 {name=l111 lab=pd_n0}
C {lab_pin.sym} 6120 -870 0 0 {name=l112 lab=vssq}
T {estimated wire load} 6180 -910 0 0 0.15 0.15 {}
C {capa.sym} 6640 -900 0 0 {name=Cwire_pad m=1 value=5f}
C {lab_pin.sym} 6640 -930 0 0 {name=l113 lab=pad}
C {lab_pin.sym} 6640 -870 0 0 {name=l114 lab=vssq}
T {estimated wire load} 6700 -910 0 0 0.15 0.15 {}
