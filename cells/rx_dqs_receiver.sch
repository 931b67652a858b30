v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DQS receiver: NMOS pair, mirrored loads into one push-pull node out_b, low while DQS_t is high; en is the read gate; dqs_flush is its output stage} -300 -560 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=dqs_t}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=dqs_c}
C {ipin.sym} -300 60 0 0 {name=p3 lab=en}
C {opin.sym} 900 -340 0 0 {name=p4 lab=out_b}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=vss}
T {INPUT PAIR} -100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 1 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=dqs_c}
C {lab_pin.sym} 220 -60 0 1 {name=l2 lab=dqs_t}
N -300 -100 -200 -100 {lab=dqs_t}
C {lab_pin.sym} -200 -100 0 1 {name=l1a lab=dqs_t}
N -300 -60 -200 -60 {lab=dqs_c}
C {lab_pin.sym} -200 -60 0 1 {name=l1b lab=dqs_c}
C {lab_pin.sym} 20 -60 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l4 lab=vss}
N 20 -30 180 -30 {lab=tail}
N 100 -30 100 30 {lab=tail}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=tail}
T {4u: enough gain at POD levels of 0.4 VDDQ to VDDQ} 230 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -300 60 60 60 {lab=en}
C {lab_pin.sym} 100 60 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 100 90 0 0 {name=l7 lab=vss}
T {read gate: no tail current while en is low} 120 80 0 0 0.15 0.15 {}
T {DIODE LOADS} -100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 1 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -290 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -290 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -260 2 0 {name=l11 lab=vdd}
N -20 -230 -20 -160 {lab=d1}
N -20 -160 20 -160 {lab=d1}
N 20 -160 20 -90 {lab=d1}
N 20 -260 20 -200 {lab=d1}
N 20 -200 -20 -200 {lab=d1}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=d1}
N 220 -230 220 -160 {lab=d2}
N 180 -160 220 -160 {lab=d2}
N 180 -160 180 -90 {lab=d2}
N 180 -260 180 -200 {lab=d2}
N 180 -200 220 -200 {lab=d2}
C {lab_pin.sym} 180 -130 0 0 {name=l13 lab=d2}
T {2u diodes; the mirrors copy them twice} 240 -240 0 0 0.15 0.15 {}
T {MIRRORS: d1 pushes the node, d2 pulls it through an NMOS mirror of gain 1.5} 400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -420 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -420 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 500 -450 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 500 -420 2 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -420 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -420 0 0 {name=l17 lab=d2}
C {lab_pin.sym} 380 -450 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 380 -420 2 0 {name=l19 lab=vdd}
N 380 -390 380 -300 {lab=x}
C {lab_pin.sym} 380 -350 0 0 {name=l20 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -270 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -270 420 -320 {lab=x}
N 380 -320 420 -320 {lab=x}
C {lab_pin.sym} 380 -270 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 380 -240 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -270 0 0 {name=M9 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -270 460 -270 {lab=x}
C {lab_pin.sym} 500 -270 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 -240 0 0 {name=l24 lab=vss}
N 500 -390 500 -300 {lab=out_b}
N 500 -340 900 -340 {lab=out_b}
C {lab_pin.sym} 560 -340 0 1 {name=l25 lab=out_b}
T {4u and 3u: push and pull of the node near equal at every corner} 520 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -420 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 -450 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 -420 2 0 {name=l28 lab=vdd}
N 620 -390 620 -340 {lab=out_b}
T {0.5u: holds the node high, so the strobe stays low while the gate is closed} 640 -460 0 0 0.15 0.15 {}
C {capa.sym} 640 -100 0 0 {name=Cwire1 m=1 value=1f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 640 -130 0 0 {name=l33 lab=out_b}
C {lab_pin.sym} 640 -70 0 0 {name=l34 lab=vss}
