v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {positive-edge flip-flop: master open while ck is low, slave while ck is high, gated keepers} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=d}
C {opin.sym} 900 0 0 0 {name=p2 lab=q}
C {ipin.sym} 0 400 0 0 {name=p3 lab=ci}
C {ipin.sym} 0 440 0 0 {name=p4 lab=cbi}
C {iopin.sym} 0 500 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 540 0 0 {name=p6 lab=vss}
N 0 0 60 0 {lab=d}
C {ser_latch_mux_tg.sym} 100 0 0 0 {name=xtm wn=0.5u wp=1u m=\{m\}}
C {lab_pin.sym} 100 30 0 0 {name=l1 lab=cbi}
C {lab_pin.sym} 100 -30 0 0 {name=l2 lab=ci}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=vss}
N 140 0 200 0 {lab=m}
N 200 0 240 0 {lab=m}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=m}
C {ser_latch_mux_inv.sym} 300 0 0 0 {name=xim wp=1u wn=0.5u m=\{m\}}
C {lab_pin.sym} 290 -50 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 290 50 0 0 {name=l7 lab=vss}
N 360 0 400 0 {lab=mb}
N 400 0 460 0 {lab=mb}
C {lab_pin.sym} 400 0 0 0 {name=l8 lab=mb}
C {ser_latch_mux_tg.sym} 500 0 0 0 {name=xts wn=0.5u wp=1u m=\{m\}}
C {lab_pin.sym} 500 30 0 0 {name=l9 lab=ci}
C {lab_pin.sym} 500 -30 0 0 {name=l10 lab=cbi}
C {lab_pin.sym} 480 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 480 30 0 0 {name=l12 lab=vss}
N 540 0 600 0 {lab=s}
N 600 0 640 0 {lab=s}
C {lab_pin.sym} 600 0 0 0 {name=l13 lab=s}
C {ser_latch_mux_inv.sym} 700 0 0 0 {name=xis wp=1u wn=0.5u m=\{m\}}
C {lab_pin.sym} 690 -50 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 690 50 0 0 {name=l15 lab=vss}
N 760 0 800 0 {lab=q}
N 800 0 900 0 {lab=q}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=q}
T {master and slave inputs 0.5u/1u} 60 -80 0 0 0.15 0.15 {}
T {KEEPERS} 60 150 0 0 0.2 0.2 {}
C {ser_latch_mux_tg.sym} 100 250 0 0 {name=xkm wn=0.3u wp=0.3u m=\{m\}}
C {lab_pin.sym} 60 250 0 0 {name=l17 lab=mf}
C {lab_pin.sym} 140 250 0 1 {name=l18 lab=m}
C {lab_pin.sym} 100 280 0 0 {name=l19 lab=ci}
C {lab_pin.sym} 100 220 0 0 {name=l20 lab=cbi}
C {lab_pin.sym} 80 220 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 80 280 0 0 {name=l22 lab=vss}
C {ser_latch_mux_inv.sym} 300 250 0 0 {name=xfm wp=0.3u wn=0.15u m=\{m\}}
C {lab_pin.sym} 240 250 0 0 {name=l23 lab=mb}
C {lab_pin.sym} 360 250 0 1 {name=l24 lab=mf}
C {lab_pin.sym} 290 200 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 290 300 0 0 {name=l26 lab=vss}
C {ser_latch_mux_tg.sym} 500 250 0 0 {name=xks wn=0.3u wp=0.3u m=\{m\}}
C {lab_pin.sym} 460 250 0 0 {name=l27 lab=qf}
C {lab_pin.sym} 540 250 0 1 {name=l28 lab=s}
C {lab_pin.sym} 500 280 0 0 {name=l29 lab=cbi}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=ci}
C {lab_pin.sym} 480 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 480 280 0 0 {name=l32 lab=vss}
C {ser_latch_mux_inv.sym} 700 250 0 0 {name=xfs wp=0.3u wn=0.15u m=\{m\}}
C {lab_pin.sym} 640 250 0 0 {name=l33 lab=q}
C {lab_pin.sym} 760 250 0 1 {name=l34 lab=qf}
C {lab_pin.sym} 690 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 690 300 0 0 {name=l36 lab=vss}
T {weak keepers, each gated off while its stage's input is open, so they never fight it} 60 330 0 0 0.15 0.15 {}
C {capa.sym} 200 120 0 0 {name=Cwire_m m=\{m\} value=1f}
C {lab_pin.sym} 200 90 0 1 {name=l37 lab=m}
C {lab_pin.sym} 200 150 0 1 {name=l38 lab=vss}
C {capa.sym} 600 120 0 0 {name=Cwire_s m=\{m\} value=1f}
C {lab_pin.sym} 600 90 0 1 {name=l39 lab=s}
C {lab_pin.sym} 600 150 0 1 {name=l40 lab=vss}
