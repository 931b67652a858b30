v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {2:1 serialiser stage: flip-flops on ck rise, d1 half-cycle latch, ck-selected mux} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} 0 -20 0 0 {name=p1 lab=d0}
C {ipin.sym} 0 20 0 0 {name=p2 lab=d1}
C {ipin.sym} 0 -500 0 0 {name=p3 lab=ck}
C {ipin.sym} 0 -350 0 0 {name=p4 lab=ckb}
C {opin.sym} 1500 0 0 0 {name=p5 lab=q}
C {iopin.sym} 0 400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 0 440 0 0 {name=p7 lab=vss}
T {CLOCK BUFFERS} 100 -600 0 0 0.3 0.3 {}
N 0 -500 140 -500 {lab=ck}
C {ser_latch_mux_inv.sym} 200 -500 0 0 {name=xck1 wp=1u wn=0.5u}
C {lab_pin.sym} 190 -550 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 190 -450 0 0 {name=l2 lab=vss}
T {1u/0.5u: light load on the bench clock line} 140 -430 0 0 0.15 0.15 {}
N 260 -500 300 -500 {lab=ckn}
N 300 -500 340 -500 {lab=ckn}
C {lab_pin.sym} 300 -500 0 0 {name=l3 lab=ckn}
C {ser_latch_mux_inv.sym} 400 -500 0 0 {name=xck2 wp=3u wn=1.5u}
C {lab_pin.sym} 390 -550 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 390 -450 0 0 {name=l5 lab=vss}
T {3u/1.5u: drives 9u of gate in 30 ps} 340 -430 0 0 0.15 0.15 {}
N 460 -500 560 -500 {lab=ci}
C {lab_pin.sym} 560 -500 0 1 {name=l6 lab=ci}
N 0 -350 140 -350 {lab=ckb}
C {ser_latch_mux_inv.sym} 200 -350 0 0 {name=xcb1 wp=1u wn=0.5u}
C {lab_pin.sym} 190 -400 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 190 -300 0 0 {name=l8 lab=vss}
N 260 -350 300 -350 {lab=ckbn}
N 300 -350 340 -350 {lab=ckbn}
C {lab_pin.sym} 300 -350 0 0 {name=l9 lab=ckbn}
C {ser_latch_mux_inv.sym} 400 -350 0 0 {name=xcb2 wp=3u wn=1.5u}
C {lab_pin.sym} 390 -400 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 390 -300 0 0 {name=l11 lab=vss}
N 460 -350 560 -350 {lab=cbi}
C {lab_pin.sym} 560 -350 0 1 {name=l12 lab=cbi}
T {ckb has the same chain as ck, so both arrive with the same skew} 140 -280 0 0 0.15 0.15 {}
C {capa.sym} 700 -500 0 0 {name=Cwire_ci m=1 value=3f}
C {lab_pin.sym} 700 -530 0 1 {name=l13 lab=ci}
C {lab_pin.sym} 700 -470 0 1 {name=l14 lab=vss}
C {capa.sym} 800 -500 0 0 {name=Cwire_cbi m=1 value=3f}
C {lab_pin.sym} 800 -530 0 1 {name=l15 lab=cbi}
C {lab_pin.sym} 800 -470 0 1 {name=l16 lab=vss}
C {capa.sym} 900 -500 0 0 {name=Cwire_ckn m=1 value=1f}
C {lab_pin.sym} 900 -530 0 1 {name=l17 lab=ckn}
C {lab_pin.sym} 900 -470 0 1 {name=l18 lab=vss}
C {capa.sym} 1000 -500 0 0 {name=Cwire_ckbn m=1 value=1f}
C {lab_pin.sym} 1000 -530 0 1 {name=l19 lab=ckbn}
C {lab_pin.sym} 1000 -470 0 1 {name=l20 lab=vss}
T {estimated wire loads} 700 -580 0 0 0.15 0.15 {}
T {FLIP-FLOPS} 160 -120 0 0 0.3 0.3 {}
N 0 -20 100 -20 {lab=d0}
N 0 20 100 20 {lab=d1}
C {lab_pin.sym} 100 -20 0 1 {name=l21 lab=d0}
C {lab_pin.sym} 100 20 0 1 {name=l22 lab=d1}
C {ser_latch_mux_ff.sym} 300 0 0 0 {name=xff[1:0]}
C {lab_pin.sym} 240 -20 0 0 {name=l23 lab=d1,d0}
C {lab_pin.sym} 360 -20 0 1 {name=l24 lab=q1,q0}
C {lab_pin.sym} 240 10 0 0 {name=l25 lab=ci}
C {lab_pin.sym} 240 30 0 0 {name=l26 lab=cbi}
C {lab_pin.sym} 300 -60 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 300 60 0 0 {name=l28 lab=vss}
T {HALF-CYCLE LATCH} 480 120 0 0 0.3 0.3 {}
C {ser_latch_mux_tg.sym} 600 200 0 0 {name=xtl wn=0.5u wp=1u}
C {lab_pin.sym} 560 200 0 0 {name=l29 lab=q1}
C {lab_pin.sym} 600 230 0 0 {name=l30 lab=cbi}
C {lab_pin.sym} 600 170 0 0 {name=l31 lab=ci}
C {lab_pin.sym} 580 170 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 580 230 0 0 {name=l33 lab=vss}
T {open while ck is low} 560 250 0 0 0.15 0.15 {}
N 640 200 700 200 {lab=l}
N 700 200 740 200 {lab=l}
C {lab_pin.sym} 700 200 0 0 {name=l34 lab=l}
C {ser_latch_mux_inv.sym} 800 200 0 0 {name=xil wp=2u wn=1u}
C {lab_pin.sym} 790 150 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 790 250 0 0 {name=l36 lab=vss}
T {2u/1u: drives the mux gate} 740 270 0 0 0.15 0.15 {}
N 860 200 920 200 {lab=lb}
C {lab_pin.sym} 920 200 0 1 {name=l37 lab=lb}
C {ser_latch_mux_inv.sym} 800 350 0 0 {name=xfl wp=0.3u wn=0.15u}
C {lab_pin.sym} 740 350 0 0 {name=l38 lab=lb}
C {lab_pin.sym} 860 350 0 1 {name=l39 lab=lf}
C {lab_pin.sym} 790 300 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 790 400 0 0 {name=l41 lab=vss}
C {ser_latch_mux_tg.sym} 600 350 0 0 {name=xkl wn=0.3u wp=0.3u}
C {lab_pin.sym} 560 350 0 0 {name=l42 lab=lf}
C {lab_pin.sym} 640 350 0 1 {name=l43 lab=l}
C {lab_pin.sym} 600 380 0 0 {name=l44 lab=ci}
C {lab_pin.sym} 600 320 0 0 {name=l45 lab=cbi}
C {lab_pin.sym} 580 320 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 580 380 0 0 {name=l47 lab=vss}
T {weak keeper, closed while ck is high} 560 410 0 0 0.15 0.15 {}
C {capa.sym} 700 280 0 0 {name=Cwire_l m=1 value=1f}
C {lab_pin.sym} 700 250 0 1 {name=l48 lab=l}
C {lab_pin.sym} 700 310 0 1 {name=l49 lab=vss}
T {OUTPUT MUX} 900 -120 0 0 0.3 0.3 {}
C {ser_latch_mux_inv.sym} 800 -20 0 0 {name=xiq wp=2u wn=1u}
C {lab_pin.sym} 740 -20 0 0 {name=l50 lab=q0}
C {lab_pin.sym} 790 -70 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 790 30 0 0 {name=l52 lab=vss}
T {2u/1u: matches the latch output inverter} 740 -100 0 0 0.15 0.15 {}
N 860 -20 1000 -20 {lab=q0b}
C {lab_pin.sym} 930 -20 0 0 {name=l53 lab=q0b}
C {ser_latch_mux_tg.sym} 1040 -20 0 0 {name=xma wn=1.5u wp=3u}
C {lab_pin.sym} 1040 10 0 0 {name=l54 lab=cbi}
C {lab_pin.sym} 1040 -50 0 0 {name=l55 lab=ci}
C {lab_pin.sym} 1020 -50 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1020 10 0 0 {name=l57 lab=vss}
C {ser_latch_mux_tg.sym} 1040 100 0 0 {name=xmb wn=1.5u wp=3u}
C {lab_pin.sym} 1000 100 0 0 {name=l58 lab=lb}
C {lab_pin.sym} 1040 130 0 0 {name=l59 lab=ci}
C {lab_pin.sym} 1040 70 0 0 {name=l60 lab=cbi}
C {lab_pin.sym} 1020 70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 130 0 0 {name=l62 lab=vss}
T {d0 passes while ck is low, the latched d1 while ck is high} 980 160 0 0 0.15 0.15 {}
N 1080 -20 1120 -20 {lab=mx}
N 1120 -20 1120 0 {lab=mx}
N 1080 100 1120 100 {lab=mx}
N 1120 100 1120 0 {lab=mx}
N 1120 0 1240 0 {lab=mx}
C {lab_pin.sym} 1180 0 0 0 {name=l63 lab=mx}
C {ser_latch_mux_inv.sym} 1300 0 0 0 {name=xo wp=10u wn=5u}
C {lab_pin.sym} 1290 -50 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1290 50 0 0 {name=l65 lab=vss}
T {10u/5u: drives six pre-drivers or the next stage} 1240 70 0 0 0.15 0.15 {}
N 1360 0 1500 0 {lab=q}
C {capa.sym} 1200 180 0 0 {name=Cwire_mx m=1 value=2f}
C {lab_pin.sym} 1200 150 0 1 {name=l66 lab=mx}
C {lab_pin.sym} 1200 210 0 1 {name=l67 lab=vss}
C {capa.sym} 1420 100 0 0 {name=Cwire_q m=1 value=4f}
C {lab_pin.sym} 1420 70 0 1 {name=l68 lab=q}
C {lab_pin.sym} 1420 130 0 1 {name=l69 lab=vss}
