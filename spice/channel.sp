* DQ channel: controller package, board trace and DRAM package

* LOSS SECTION
* rac is the skin-effect resistance at 800 MHz. Three parallel R-L pairs with corners at 0.3, 1.2 and
* 4.8 GHz follow sqrt(f) within 15 % from 0.4 to 6 GHz and carry the matching internal inductance.
* Two series R-C branches give a shunt conductance within 10 % of omega*c*tand from 0.4 to 4 GHz,
* where c is the line capacitance of the span that the section stands for.
.subckt loss_section a b c=1p rdc=0.16 rac=5.6 tand=0.02
.param twopi=6.283185
Rdc a s1 {rdc}
Rskin1 s1 s2 {0.807*rac}
Lskin1 s1 s2 {0.807*rac/(twopi*0.3g)}
Rskin2 s2 s3 {0.807*rac}
Lskin2 s2 s3 {0.807*rac/(twopi*1.2g)}
Rskin3 s3 b {1.614*rac}
Lskin3 s3 b {1.614*rac/(twopi*4.8g)}
Rdiel1 b d1 {1.04/(twopi*0.8g*c*tand)}
Cdiel1 d1 0 {twopi*0.8g*c*tand/(1.04*twopi*0.5g)}
Rdiel2 b d2 {1.04/(8.4*twopi*0.8g*c*tand)}
Cdiel2 d2 0 {8.4*twopi*0.8g*c*tand/(1.04*twopi*4g)}
.ends loss_section

* Lossless T lines carry the delay, and each loss section sits in the middle of the span it stands
* for. The lines need rel=10, because at the default every reflection between sections sets new
* breakpoints and the time step collapses.

* CONTROLLER PACKAGE
* 45 ohm, 60 ps, one span
.subckt package_controller a b
T1 a 0 n1 0 z0=45 td=30p rel=10
X1 n1 m1 loss_section c=1.3333p rdc=0.30 rac=4.2
T2 m1 0 b 0 z0=45 td=30p rel=10
.ends package_controller

* BOARD TRACE
* 50 ohm, 500 ps in ten spans of 50 ps
.subckt board_trace a b
T1 a 0 n1 0 z0=50 td=25p rel=10
X1 n1 m1 loss_section c=1p rdc=0.16 rac=5.6
T2 m1 0 n2 0 z0=50 td=50p rel=10
X2 n2 m2 loss_section c=1p rdc=0.16 rac=5.6
T3 m2 0 n3 0 z0=50 td=50p rel=10
X3 n3 m3 loss_section c=1p rdc=0.16 rac=5.6
T4 m3 0 n4 0 z0=50 td=50p rel=10
X4 n4 m4 loss_section c=1p rdc=0.16 rac=5.6
T5 m4 0 n5 0 z0=50 td=50p rel=10
X5 n5 m5 loss_section c=1p rdc=0.16 rac=5.6
T6 m5 0 n6 0 z0=50 td=50p rel=10
X6 n6 m6 loss_section c=1p rdc=0.16 rac=5.6
T7 m6 0 n7 0 z0=50 td=50p rel=10
X7 n7 m7 loss_section c=1p rdc=0.16 rac=5.6
T8 m7 0 n8 0 z0=50 td=50p rel=10
X8 n8 m8 loss_section c=1p rdc=0.16 rac=5.6
T9 m8 0 n9 0 z0=50 td=50p rel=10
X9 n9 m9 loss_section c=1p rdc=0.16 rac=5.6
T10 m9 0 n10 0 z0=50 td=50p rel=10
X10 n10 m10 loss_section c=1p rdc=0.16 rac=5.6
T11 m10 0 b 0 z0=50 td=25p rel=10
.ends board_trace

* DRAM PACKAGE
* 55 ohm, 50 ps, one span
.subckt package_dram a b
T1 a 0 n1 0 z0=55 td=25p rel=10
X1 n1 m1 loss_section c=0.90909p rdc=0.25 rac=3.5
T2 m1 0 b 0 z0=55 td=25p rel=10
.ends package_dram

* CHANNEL
.subckt dq_channel near far
Cpad_near near 0 120f
Cesd_near near 0 80f
Xcontroller near ball_controller package_controller
Xboard ball_controller ball_dram board_trace
Xdram ball_dram far package_dram
Cpad_far far 0 120f
Cesd_far far 0 80f
.ends dq_channel
