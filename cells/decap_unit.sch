v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS decoupling unit: 20 pF of thin-oxide gate in series with 27.5 ohm for damping} -300 -300 0 0 0.4 0.4 {}
T {No estimated wire load: the unit is itself a capacitor to vss, and its wiring only adds to it} -300 -260 0 0 0.15 0.15 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -100 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rdamp w=20e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=gate}
T {27.5 ohm rppd: a bank of 110 units has 0.25 ohm and keeps the unit's 550 ps RC whatever the count. rppd moves 0.23 to 0.27 ohm over the corners where rsil moved 0.14 to 0.28} 60 -120 0 0 0.15 0.15 {}
T {w 20u: contact heads are 3.5 ohm of the 27.5} 60 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mcap l=4u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 70 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
T {W 400u L 4u: 20 pF of gate in inversion at 1.2 V (19 pF at ss), so 2 nF at ss is 110 units and 500 pF is 27} 60 80 0 0 0.15 0.15 {}
T {ng 40: 10u fingers keep the channel resistance, which the model leaves out, near 3 ohm at L 4u} 60 100 0 0 0.15 0.15 {}
