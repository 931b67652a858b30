* DQ channel: controller package, board trace and DRAM package

* RLGC SECTION
* rac is the skin-effect resistance at 800 MHz. Three parallel R-L pairs with corners at 0.3, 1.2 and
* 4.8 GHz follow sqrt(f) within 15 % from 0.4 to 6 GHz and carry the matching internal inductance.
* Two series R-C branches give a shunt conductance within 10 % of omega*c*tand from 0.4 to 4 GHz.
.subckt rlgc_section a b l=0.625n c=0.25p rdc=0.04 rac=1.4 tand=0.02
.param twopi=6.283185
Lext a s0 {l}
Rdc s0 s1 {rdc}
Rskin1 s1 s2 {0.807*rac}
Lskin1 s1 s2 {0.807*rac/(twopi*0.3g)}
Rskin2 s2 s3 {0.807*rac}
Lskin2 s2 s3 {0.807*rac/(twopi*1.2g)}
Rskin3 s3 b {1.614*rac}
Lskin3 s3 b {1.614*rac/(twopi*4.8g)}
Cline b 0 {c}
Rdiel1 b d1 {1.04/(twopi*0.8g*c*tand)}
Cdiel1 d1 0 {twopi*0.8g*c*tand/(1.04*twopi*0.5g)}
Rdiel2 b d2 {1.04/(8.4*twopi*0.8g*c*tand)}
Cdiel2 d2 0 {8.4*twopi*0.8g*c*tand/(1.04*twopi*4g)}
.ends rlgc_section

* CONTROLLER PACKAGE
* 45 ohm, 60 ps in six sections of 10 ps
.subckt package_controller a b
X1 a n1 rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
X2 n1 n2 rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
X3 n2 n3 rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
X4 n3 n4 rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
X5 n4 n5 rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
X6 n5 b rlgc_section l=0.45n c=0.2222p rdc=0.05 rac=0.7 tand=0.02
.ends package_controller

* BOARD TRACE
* 50 ohm, 500 ps in forty sections of 12.5 ps (a quarter of the 50 ps edge)
.subckt board_trace a b
X1 a n1 board_section
X2 n1 n2 board_section
X3 n2 n3 board_section
X4 n3 n4 board_section
X5 n4 n5 board_section
X6 n5 n6 board_section
X7 n6 n7 board_section
X8 n7 n8 board_section
X9 n8 n9 board_section
X10 n9 n10 board_section
X11 n10 n11 board_section
X12 n11 n12 board_section
X13 n12 n13 board_section
X14 n13 n14 board_section
X15 n14 n15 board_section
X16 n15 n16 board_section
X17 n16 n17 board_section
X18 n17 n18 board_section
X19 n18 n19 board_section
X20 n19 n20 board_section
X21 n20 n21 board_section
X22 n21 n22 board_section
X23 n22 n23 board_section
X24 n23 n24 board_section
X25 n24 n25 board_section
X26 n25 n26 board_section
X27 n26 n27 board_section
X28 n27 n28 board_section
X29 n28 n29 board_section
X30 n29 n30 board_section
X31 n30 n31 board_section
X32 n31 n32 board_section
X33 n32 n33 board_section
X34 n33 n34 board_section
X35 n34 n35 board_section
X36 n35 n36 board_section
X37 n36 n37 board_section
X38 n37 n38 board_section
X39 n38 n39 board_section
X40 n39 b board_section
.ends board_trace

.subckt board_section a b
X1 a b rlgc_section l=0.625n c=0.25p rdc=0.04 rac=1.4 tand=0.02
.ends board_section

* DRAM PACKAGE
* 55 ohm, 50 ps in five sections of 10 ps
.subckt package_dram a b
X1 a n1 rlgc_section l=0.55n c=0.1818p rdc=0.05 rac=0.7 tand=0.02
X2 n1 n2 rlgc_section l=0.55n c=0.1818p rdc=0.05 rac=0.7 tand=0.02
X3 n2 n3 rlgc_section l=0.55n c=0.1818p rdc=0.05 rac=0.7 tand=0.02
X4 n3 n4 rlgc_section l=0.55n c=0.1818p rdc=0.05 rac=0.7 tand=0.02
X5 n4 b rlgc_section l=0.55n c=0.1818p rdc=0.05 rac=0.7 tand=0.02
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
