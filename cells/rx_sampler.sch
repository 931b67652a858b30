v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PRECHARGE AND EQUALISE} 260 -620 0 0 0.3 0.3 {}
T {STRONGARM} 260 -400 0 0 0.3 0.3 {}
T {BUFFERS} 860 -400 0 0 0.3 0.3 {}
T {SET-RESET LATCH} 1080 -420 0 0 0.3 0.3 {}
T {WIRES} 260 330 0 0 0.3 0.3 {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 140 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 260 0 0 {name=p3 lab=clk}
C {opin.sym} 1600 150 0 0 {name=p4 lab=outp}
C {opin.sym} 1600 -250 0 0 {name=p5 lab=outn}
C {iopin.sym} 0 -330 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -540 0 0 {name=Mra l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -540 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 320 -570 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -540 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -510 0 1 {name=l4 lab=xa}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -540 0 0 {name=Mrb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -540 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 480 -570 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 480 -540 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 -510 0 1 {name=l8 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -540 0 0 {name=Mrc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -540 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 640 -570 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 640 -540 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 640 -510 0 1 {name=l12 lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -540 0 0 {name=Mrd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -540 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 800 -570 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 800 -540 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 -510 0 1 {name=l16 lab=db}
T {W 0.6u: precharge within the 625 ps low phase, kept small as strobe load} 280 -480 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -540 0 0 {name=Meqx l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -540 0 0 {name=l17 lab=clk}
C {lab_pin.sym} 960 -570 0 1 {name=l18 lab=xa}
C {lab_pin.sym} 960 -540 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 -510 0 1 {name=l20 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -540 0 0 {name=Meqd l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -540 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1120 -570 0 1 {name=l22 lab=da}
C {lab_pin.sym} 1120 -540 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 -510 0 1 {name=l24 lab=db}
T {equalisers: without them the loser's node stays a few mV low and the latch keeps 12 mV of hysteresis} 920 -480 0 0 0.16 0.16 {}
N 0 -330 320 -330 {lab=vdd}
N 320 -330 620 -330 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l25 lab=xb}
C {lab_pin.sym} 320 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdd}
T {W 2u: restores xa, xb to full swing} 660 -320 0 0 0.16 0.16 {}
N 320 -270 320 -250 {lab=xa}
N 320 -250 320 -230 {lab=xa}
C {lab_pin.sym} 320 -250 0 1 {name=l29 lab=xa}
N 620 -270 620 -250 {lab=xb}
N 620 -250 620 -230 {lab=xb}
C {lab_pin.sym} 620 -250 0 1 {name=l30 lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mla l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l31 lab=xb}
C {lab_pin.sym} 320 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mlb l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l33 lab=xa}
C {lab_pin.sym} 620 -200 0 1 {name=l34 lab=vss}
T {W 4u L 0.2u: latch offset divided by the preamp gain} 660 -210 0 0 0.16 0.16 {}
N 320 -170 320 -130 {lab=da}
N 320 -130 320 -90 {lab=da}
C {lab_pin.sym} 320 -130 0 1 {name=l35 lab=da}
N 620 -170 620 -130 {lab=db}
N 620 -130 620 -90 {lab=db}
C {lab_pin.sym} 620 -130 0 1 {name=l36 lab=db}
N 0 -60 280 -60 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=Minp l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -60 0 1 {name=l37 lab=vss}
N 0 140 540 140 {lab=inn}
N 540 140 540 -60 {lab=inn}
N 540 -60 580 -60 {lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -60 0 0 {name=Minn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l38 lab=vss}
T {W 8u: minimum length for speed, the preamp's gain of about 4 covers its offset} 660 -70 0 0 0.16 0.16 {}
N 320 -30 320 0 {lab=tail}
N 320 0 470 0 {lab=tail}
N 470 0 620 0 {lab=tail}
N 620 0 620 -30 {lab=tail}
C {lab_pin.sym} 470 0 0 1 {name=l39 lab=tail}
N 470 0 470 20 {lab=tail}
N 0 260 400 260 {lab=clk}
N 400 260 400 50 {lab=clk}
N 400 50 430 50 {lab=clk}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 50 0 0 {name=Mtail l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 50 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 470 80 0 1 {name=l41 lab=vss}
T {W 6u: the largest device on the strobe, fast enough at ss} 500 60 0 0 0.16 0.16 {}
N 0 300 120 300 {lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mia_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Mia_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l46 lab=vss}
N 880 -300 860 -300 {lab=xa}
N 860 -300 860 -250 {lab=xa}
N 860 -250 860 -200 {lab=xa}
N 860 -200 880 -200 {lab=xa}
C {lab_pin.sym} 860 -250 0 0 {name=l47 lab=xa}
N 920 -270 920 -250 {lab=ia}
N 920 -250 920 -230 {lab=ia}
N 920 -250 1040 -250 {lab=ia}
C {lab_pin.sym} 920 -250 0 1 {name=l48 lab=ia}
T {inverters keep the latch load on xa, xb the same for either stored bit} 860 -140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=Mib_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 920 100 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mib_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l52 lab=vss}
N 880 100 860 100 {lab=xb}
N 860 100 860 150 {lab=xb}
N 860 150 860 200 {lab=xb}
N 860 200 880 200 {lab=xb}
C {lab_pin.sym} 860 150 0 0 {name=l53 lab=xb}
N 920 130 920 150 {lab=ib}
N 920 150 920 170 {lab=ib}
N 920 150 1040 150 {lab=ib}
C {lab_pin.sym} 920 150 0 1 {name=l54 lab=ib}
N 1040 -250 1040 -200 {lab=ia}
N 1040 -200 1080 -200 {lab=ia}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=Mset l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l56 lab=vss}
T {W 6u: overrides the 3u keeper PMOS} 1140 -160 0 0 0.16 0.16 {}
N 1120 -230 1120 -360 {lab=outn}
N 1120 -360 1400 -360 {lab=outn}
N 1400 -360 1400 -250 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=Mkn_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=Mkn_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1320 -200 0 1 {name=l60 lab=vss}
N 1280 -300 1260 -300 {lab=outp}
N 1260 -300 1260 -250 {lab=outp}
N 1260 -250 1260 -200 {lab=outp}
N 1260 -200 1280 -200 {lab=outp}
C {lab_pin.sym} 1260 -250 0 0 {name=l61 lab=outp}
N 1320 -270 1320 -250 {lab=outn}
N 1320 -250 1320 -230 {lab=outn}
N 1320 -250 1400 -250 {lab=outn}
N 1400 -250 1500 -250 {lab=outn}
N 1500 -250 1600 -250 {lab=outn}
T {keepers: PMOS 3u drives the demultiplexer, NMOS 0.5u only holds} 1340 -160 0 0 0.16 0.16 {}
N 1040 150 1040 200 {lab=ib}
N 1040 200 1080 200 {lab=ib}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=Mreset l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l63 lab=vss}
N 1120 170 1120 40 {lab=outp}
N 1120 40 1400 40 {lab=outp}
N 1400 40 1400 150 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=Mkp_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1320 100 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=Mkp_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l67 lab=vss}
N 1280 100 1260 100 {lab=outn}
N 1260 100 1260 150 {lab=outn}
N 1260 150 1260 200 {lab=outn}
N 1260 200 1280 200 {lab=outn}
C {lab_pin.sym} 1260 150 0 0 {name=l68 lab=outn}
N 1320 130 1320 150 {lab=outp}
N 1320 150 1320 170 {lab=outp}
N 1320 150 1400 150 {lab=outp}
N 1400 150 1500 150 {lab=outp}
N 1500 150 1600 150 {lab=outp}
C {capa.sym} 1500 -220 0 0 {name=Cwire_outn m=1 value=3f}
C {lab_pin.sym} 1500 -190 0 1 {name=l69 lab=vss}
C {capa.sym} 1500 180 0 0 {name=Cwire_outp m=1 value=3f}
C {lab_pin.sym} 1500 210 0 1 {name=l70 lab=vss}
C {capa.sym} 280 400 0 0 {name=Cwire_xa m=1 value=2f}
C {lab_pin.sym} 280 370 0 0 {name=l71 lab=xa}
C {lab_pin.sym} 280 430 0 0 {name=l72 lab=vss}
C {capa.sym} 400 400 0 0 {name=Cwire_xb m=1 value=2f}
C {lab_pin.sym} 400 370 0 0 {name=l73 lab=xb}
C {lab_pin.sym} 400 430 0 0 {name=l74 lab=vss}
C {capa.sym} 520 400 0 0 {name=Cwire_da m=1 value=1f}
C {lab_pin.sym} 520 370 0 0 {name=l75 lab=da}
C {lab_pin.sym} 520 430 0 0 {name=l76 lab=vss}
C {capa.sym} 640 400 0 0 {name=Cwire_db m=1 value=1f}
C {lab_pin.sym} 640 370 0 0 {name=l77 lab=db}
C {lab_pin.sym} 640 430 0 0 {name=l78 lab=vss}
C {capa.sym} 760 400 0 0 {name=Cwire_tail m=1 value=1f}
C {lab_pin.sym} 760 370 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 760 430 0 0 {name=l80 lab=vss}
C {capa.sym} 880 400 0 0 {name=Cwire_ia m=1 value=1f}
C {lab_pin.sym} 880 370 0 0 {name=l81 lab=ia}
C {lab_pin.sym} 880 430 0 0 {name=l82 lab=vss}
C {capa.sym} 1000 400 0 0 {name=Cwire_ib m=1 value=1f}
C {lab_pin.sym} 1000 370 0 0 {name=l83 lab=ib}
C {lab_pin.sym} 1000 430 0 0 {name=l84 lab=vss}
C {capa.sym} 1120 400 0 0 {name=Cwire_clk m=1 value=3f}
C {lab_pin.sym} 1120 370 0 0 {name=l85 lab=clk}
C {lab_pin.sym} 1120 430 0 0 {name=l86 lab=vss}
T {estimated wire loads} 280 460 0 0 0.16 0.16 {}
