v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Delay line unit: cap on the node, its bottom plate grounded when the cell is on} -200 -380 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=node}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=row}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=col}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=next}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=high}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1 model=cap_cmim w=2.4e-6 l=2.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=node}
T {2.4u: 9 fF, 500 ps of range at ff over sixteen nodes, under 20 ps a step at ss} 30 -215 0 0 0.15 0.15 {}
N 0 -170 0 -140 {lab=plate}
C {lab_pin.sym} 0 -155 0 0 {name=l21 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -110 0 0 {name=MA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -110 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 0 -110 2 0 {name=l3 lab=vss}
T {gate high: an off cell's plate floats near VDD - Vt, so every off cell loads the node with one junction} 30 -125 0 0 0.15 0.15 {}
N 0 -80 0 -50 {lab=mid}
N 0 -65 140 -65 {lab=mid}
N 140 -65 140 -30 {lab=mid}
C {lab_pin.sym} 140 -65 0 1 {name=l20 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -20 0 0 {name=MR l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -20 0 0 {name=l4 lab=row}
C {lab_pin.sym} 0 -20 2 0 {name=l5 lab=vss}
N 0 10 0 40 {lab=stack}
C {lab_pin.sym} 0 25 0 0 {name=l22 lab=stack}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 70 0 0 {name=MC l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 70 0 0 {name=l6 lab=col}
C {lab_pin.sym} 0 70 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 0 100 0 0 {name=l8 lab=vss}
T {4.5u each, and the next-row switch: a filled row passes from this stack to that switch with only 0.2 kohm less in series, so a row end steps like the others at ss} -260 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MF l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 0 0 0 {name=l9 lab=next}
C {lab_pin.sym} 140 0 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 140 30 0 0 {name=l11 lab=vss}
T {full row} 160 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=row}
C {lab_pin.sym} 300 0 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -30 0 0 {name=l14 lab=high}
C {lab_pin.sym} 300 30 0 0 {name=l18 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=col}
C {lab_pin.sym} 420 0 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=high}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=mid}
T {0.3u: hold an off middle node high, no speed needed} 300 60 0 0 0.15 0.15 {}
