v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 0 -120 140 -120 {lab=pu_on}
N 0 -80 140 -80 {lab=pu_code}
N 260 -100 300 -100 {lab=puenb}
N 300 -100 340 -100 {lab=puenb}
C {lab_pin.sym} 300 -100 0 0 {name=l7 lab=puenb}
N 460 -100 560 -100 {lab=puen}
N 0 80 140 80 {lab=pd_on}
N 0 120 140 120 {lab=pd_code}
N 260 100 560 100 {lab=pdenb}
C {ipin.sym} 0 -120 0 0 {name=p1 lab=pu_on}
C {ipin.sym} 0 -80 0 0 {name=p2 lab=pu_code}
C {ipin.sym} 0 80 0 0 {name=p3 lab=pd_on}
C {ipin.sym} 0 120 0 0 {name=p4 lab=pd_code}
C {opin.sym} 560 -100 0 0 {name=p5 lab=puen}
C {opin.sym} 560 100 0 0 {name=p6 lab=pdenb}
C {iopin.sym} 0 250 0 0 {name=p7 lab=vddq}
C {iopin.sym} 0 290 0 0 {name=p8 lab=vssq}
C {tx_predriver_nand.sym} 200 -100 0 0 {name=xpunand wp=\{w\} wn=\{w\} c=0.5f m=\{m\}}
C {lab_pin.sym} 180 -150 0 0 {name=l1 lab=vddq}
C {lab_pin.sym} 180 -50 0 0 {name=l2 lab=vssq}
C {tx_predriver_inv.sym} 400 -100 0 0 {name=xpuinv wp=\{2*w\} wn=\{w\} c=0.5f m=\{m\}}
C {lab_pin.sym} 390 -150 0 0 {name=l3 lab=vddq}
C {lab_pin.sym} 390 -50 0 0 {name=l4 lab=vssq}
C {tx_predriver_nand.sym} 200 100 0 0 {name=xpdnand wp=\{w\} wn=\{w\} c=0.5f m=\{m\}}
C {lab_pin.sym} 180 50 0 0 {name=l5 lab=vddq}
C {lab_pin.sym} 180 150 0 0 {name=l6 lab=vssq}
T {static finger enables, minimum size; the inverter has a PMOS twice as wide} 0 -220 0 0 0.2 0.2 {}
