v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {240 ohm POD slice: base leg and seven binary fingers per side} 0 -1620 0 0 0.4 0.4 {}
T {gate 7 is the base leg, gate K the finger of weight 2^K LSB; fingers 4 to 6 are one, two and four units of finger 4} 0 -1560 0 0 0.2 0.2 {}
C {ipin.sym} 0 -1400 0 0 {name=p1 lab=pu_g[7:0]}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=pd_g[7:0]}
C {iopin.sym} 800 -225 0 0 {name=p3 lab=pad}
C {iopin.sym} 0 1100 0 0 {name=p4 lab=vddq}
C {iopin.sym} 0 1150 0 0 {name=p5 lab=vssq}
T {PULL-UP LEGS} 300 -1500 0 0 0.3 0.3 {}
C {tx_slice_pu_leg.sym} 400 -1400 0 0 {name=xpu7 w=13u ng=4 rw=2e-6 rl=55.85e-6 c=1f}
C {lab_pin.sym} 340 -1400 0 0 {name=l1 lab=pu_g[7]}
C {lab_pin.sym} 400 -1450 0 0 {name=l2 lab=vddq}
C {lab_pin.sym} 400 -1350 0 0 {name=l3 lab=vssq}
T {base: 13u PMOS and 199 ohm rsil, 398 ohm at tt} 480 -1440 0 0 0.15 0.15 {}
C {tx_slice_pu_leg.sym} 400 -1250 0 0 {name=xpu6[3:0]}
C {lab_pin.sym} 340 -1250 0 0 {name=l4 lab=pu_g[6]}
C {lab_pin.sym} 400 -1300 0 0 {name=l5 lab=vddq}
C {lab_pin.sym} 400 -1200 0 0 {name=l6 lab=vssq}
T {finger 6: four finger-4 units, 138 % of the base} 480 -1290 0 0 0.15 0.15 {}
C {tx_slice_pu_leg.sym} 400 -1100 0 0 {name=xpu5[1:0]}
C {lab_pin.sym} 340 -1100 0 0 {name=l7 lab=pu_g[5]}
C {lab_pin.sym} 400 -1150 0 0 {name=l8 lab=vddq}
C {lab_pin.sym} 400 -1050 0 0 {name=l9 lab=vssq}
C {tx_slice_pu_leg.sym} 400 -950 0 0 {name=xpu4}
C {lab_pin.sym} 340 -950 0 0 {name=l10 lab=pu_g[4]}
C {lab_pin.sym} 400 -1000 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} 400 -900 0 0 {name=l12 lab=vssq}
T {finger 4 unit: 4.49u and 578 ohm rsil, 34.4 % of the base} 480 -990 0 0 0.15 0.15 {}
C {tx_slice_pu_leg.sym} 400 -800 0 0 {name=xpu3 w=2.19u ng=1 rw=0.5e-6 rl=82.98e-6 c=0.5f}
C {lab_pin.sym} 340 -800 0 0 {name=l13 lab=pu_g[3]}
C {lab_pin.sym} 400 -850 0 0 {name=l14 lab=vddq}
C {lab_pin.sym} 400 -750 0 0 {name=l15 lab=vssq}
T {fingers 3 to 0 narrowed from binary by the measured narrow-width gain} 480 -840 0 0 0.15 0.15 {}
C {tx_slice_pu_leg.sym} 400 -650 0 0 {name=xpu2 w=1.07u ng=1 rw=0.5e-6 rl=167.28e-6 c=0.5f}
C {lab_pin.sym} 340 -650 0 0 {name=l16 lab=pu_g[2]}
C {lab_pin.sym} 400 -700 0 0 {name=l17 lab=vddq}
C {lab_pin.sym} 400 -600 0 0 {name=l18 lab=vssq}
C {tx_slice_pu_leg.sym} 400 -500 0 0 {name=xpu1 w=0.52u ng=1 rw=0.5e-6 rl=335.86e-6 c=0.5f}
C {lab_pin.sym} 340 -500 0 0 {name=l19 lab=pu_g[1]}
C {lab_pin.sym} 400 -550 0 0 {name=l20 lab=vddq}
C {lab_pin.sym} 400 -450 0 0 {name=l21 lab=vssq}
C {tx_slice_pu_leg.sym} 400 -350 0 0 {name=xpu0 w=0.24u ng=1 rw=0.5e-6 rl=673.04e-6 c=0.5f}
C {lab_pin.sym} 340 -350 0 0 {name=l22 lab=pu_g[0]}
C {lab_pin.sym} 400 -400 0 0 {name=l23 lab=vddq}
C {lab_pin.sym} 400 -300 0 0 {name=l24 lab=vssq}
T {LSB: 2.15 % of the base} 480 -390 0 0 0.15 0.15 {}
T {PULL-DOWN LEGS} 300 -200 0 0 0.3 0.3 {}
C {tx_slice_pd_leg.sym} 400 -100 0 0 {name=xpd7 w=5.05u l=0.13u ng=2 rw=2e-6 rl=55.85e-6 c=1f}
C {lab_pin.sym} 340 -100 0 0 {name=l25 lab=pd_g[7]}
C {lab_pin.sym} 400 -150 0 0 {name=l26 lab=vddq}
C {lab_pin.sym} 400 -50 0 0 {name=l27 lab=vssq}
T {base: 5.05u NMOS and 199 ohm rsil, 398 ohm at tt} 480 -140 0 0 0.15 0.15 {}
C {tx_slice_pd_leg.sym} 400 50 0 0 {name=xpd6[3:0]}
C {lab_pin.sym} 340 50 0 0 {name=l28 lab=pd_g[6]}
C {lab_pin.sym} 400 0 0 0 {name=l29 lab=vddq}
C {lab_pin.sym} 400 100 0 0 {name=l30 lab=vssq}
T {finger 6: four finger-4 units} 480 10 0 0 0.15 0.15 {}
C {tx_slice_pd_leg.sym} 400 200 0 0 {name=xpd5[1:0]}
C {lab_pin.sym} 340 200 0 0 {name=l31 lab=pd_g[5]}
C {lab_pin.sym} 400 150 0 0 {name=l32 lab=vddq}
C {lab_pin.sym} 400 250 0 0 {name=l33 lab=vssq}
C {tx_slice_pd_leg.sym} 400 350 0 0 {name=xpd4}
C {lab_pin.sym} 340 350 0 0 {name=l34 lab=pd_g[4]}
C {lab_pin.sym} 400 300 0 0 {name=l35 lab=vddq}
C {lab_pin.sym} 400 400 0 0 {name=l36 lab=vssq}
T {finger 4 unit: 1.79u and 578 ohm rsil} 480 310 0 0 0.15 0.15 {}
C {tx_slice_pd_leg.sym} 400 500 0 0 {name=xpd3 w=0.94u l=0.13u ng=1 rw=0.5e-6 rl=82.98e-6 c=0.5f}
C {lab_pin.sym} 340 500 0 0 {name=l37 lab=pd_g[3]}
C {lab_pin.sym} 400 450 0 0 {name=l38 lab=vddq}
C {lab_pin.sym} 400 550 0 0 {name=l39 lab=vssq}
C {tx_slice_pd_leg.sym} 400 650 0 0 {name=xpd2 w=0.51u l=0.13u ng=1 rw=0.5e-6 rl=167.28e-6 c=0.5f}
C {lab_pin.sym} 340 650 0 0 {name=l40 lab=pd_g[2]}
C {lab_pin.sym} 400 600 0 0 {name=l41 lab=vddq}
C {lab_pin.sym} 400 700 0 0 {name=l42 lab=vssq}
C {tx_slice_pd_leg.sym} 400 800 0 0 {name=xpd1 w=0.24u l=0.13u ng=1 rw=0.5e-6 rl=335.86e-6 c=0.5f}
C {lab_pin.sym} 340 800 0 0 {name=l43 lab=pd_g[1]}
C {lab_pin.sym} 400 750 0 0 {name=l44 lab=vddq}
C {lab_pin.sym} 400 850 0 0 {name=l45 lab=vssq}
C {tx_slice_pd_leg.sym} 400 950 0 0 {name=xpd0 w=0.15u l=0.3u ng=1 rw=0.5e-6 rl=673.04e-6 c=0.5f}
C {lab_pin.sym} 340 950 0 0 {name=l46 lab=pd_g[0]}
C {lab_pin.sym} 400 900 0 0 {name=l47 lab=vddq}
C {lab_pin.sym} 400 1000 0 0 {name=l48 lab=vssq}
T {LSB: minimum width is too strong, so the length is 0.3u} 480 910 0 0 0.15 0.15 {}
T {PAD} 620 -1500 0 0 0.3 0.3 {}
N 460 -1400 600 -1400 {lab=pad}
N 460 -1250 600 -1250 {lab=pad}
N 460 -1100 600 -1100 {lab=pad}
N 460 -950 600 -950 {lab=pad}
N 460 -800 600 -800 {lab=pad}
N 460 -650 600 -650 {lab=pad}
N 460 -500 600 -500 {lab=pad}
N 460 -350 600 -350 {lab=pad}
N 460 -100 600 -100 {lab=pad}
N 460 50 600 50 {lab=pad}
N 460 200 600 200 {lab=pad}
N 460 350 600 350 {lab=pad}
N 460 500 600 500 {lab=pad}
N 460 650 600 650 {lab=pad}
N 460 800 600 800 {lab=pad}
N 460 950 600 950 {lab=pad}
N 600 -1400 600 -1250 {lab=pad}
N 600 -1250 600 -1100 {lab=pad}
N 600 -1100 600 -950 {lab=pad}
N 600 -950 600 -800 {lab=pad}
N 600 -800 600 -650 {lab=pad}
N 600 -650 600 -500 {lab=pad}
N 600 -500 600 -350 {lab=pad}
N 600 -350 600 -225 {lab=pad}
N 600 -225 600 -100 {lab=pad}
N 600 -100 600 50 {lab=pad}
N 600 50 600 200 {lab=pad}
N 600 200 600 350 {lab=pad}
N 600 350 600 500 {lab=pad}
N 600 500 600 650 {lab=pad}
N 600 650 600 800 {lab=pad}
N 600 800 600 950 {lab=pad}
N 600 -225 800 -225 {lab=pad}
C {capa.sym} 700 -140 0 0 {name=Cwire_pad m=1 value=6f}
C {lab_pin.sym} 700 -170 0 1 {name=l49 lab=pad}
C {lab_pin.sym} 700 -110 0 1 {name=l50 lab=vssq}
T {estimated wire load of the pad bus} 720 -150 0 0 0.15 0.15 {}
