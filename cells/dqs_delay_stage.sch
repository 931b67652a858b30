v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Delay line stage: one inverter and its node, which carries a row of unit cells} -200 -300 0 0 0.3 0.3 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} 200 -100 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
N -200 -100 -40 -100 {lab=in}
N -40 -160 -40 -40 {lab=in}
N 0 -130 0 -70 {lab=out}
N 0 -100 200 -100 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -160 0 0 {name=MP l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -160 2 0 {name=l2 lab=vdd}
T {6.5u: P/N 2.2 balances the node's edges at ss} 30 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -40 0 0 {name=MN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -40 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 0 -10 0 0 {name=l4 lab=vss}
T {3u: eight cells of 8.3 fF add about 33 ps at ff, short against the first read-preamble pulse at ss} 30 -30 0 0 0.15 0.15 {}
