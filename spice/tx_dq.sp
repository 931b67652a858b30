* DQ write path: 8:1 serialiser tree, six pre-drivers and six slices

.subckt tx_dq d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pad vdd vss vddq vssq

* SERIALISER TREE
* Each stage after the first runs on the inverted clock, so its flip-flops sample the middle of the
* previous stage's bit. The inputs of the first rank are interleaved so that d0 leaves first.
xs200a d0 d4 ck200 ck200b s200a vdd vss ser_latch_mux
xs200b d2 d6 ck200 ck200b s200b vdd vss ser_latch_mux
xs200c d1 d5 ck200 ck200b s200c vdd vss ser_latch_mux
xs200d d3 d7 ck200 ck200b s200d vdd vss ser_latch_mux
xs400a s200a s200b ck400b ck400 s400a vdd vss ser_latch_mux
xs400b s200c s200d ck400b ck400 s400b vdd vss ser_latch_mux
xs800 s400a s400b ck800b ck800 ser vdd vss ser_latch_mux
cwire_ser ser vss 10f  $ estimated wire load to six pre-drivers

* PRE-DRIVERS AND SLICES
* The six slices share data and codes and switch in two groups: the four that terminate on read and
* the two that only drive. Each group is one pre-driver and slice pair with m=4 or m=2, which matches
* six separate pairs within 0.03 % at a third of the devices.
xp_quad ser odt_quad pu_on_quad pd_on_quad pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g7_q pu_g6_q pu_g5_q pu_g4_q pu_g3_q pu_g2_q pu_g1_q pu_g0_q
+ pd_g7_q pd_g6_q pd_g5_q pd_g4_q pd_g3_q pd_g2_q pd_g1_q pd_g0_q
+ vddq vssq tx_predriver m=4
xt_quad pu_g7_q pu_g6_q pu_g5_q pu_g4_q pu_g3_q pu_g2_q pu_g1_q pu_g0_q
+ pd_g7_q pd_g6_q pd_g5_q pd_g4_q pd_g3_q pd_g2_q pd_g1_q pd_g0_q
+ pad vddq vssq tx_slice m=4
xp_pair ser odt_pair pu_on_pair pd_on_pair pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g7_p pu_g6_p pu_g5_p pu_g4_p pu_g3_p pu_g2_p pu_g1_p pu_g0_p
+ pd_g7_p pd_g6_p pd_g5_p pd_g4_p pd_g3_p pd_g2_p pd_g1_p pd_g0_p
+ vddq vssq tx_predriver m=2
xt_pair pu_g7_p pu_g6_p pu_g5_p pu_g4_p pu_g3_p pu_g2_p pu_g1_p pu_g0_p
+ pd_g7_p pd_g6_p pd_g5_p pd_g4_p pd_g3_p pd_g2_p pd_g1_p pd_g0_p
+ pad vddq vssq tx_slice m=2
.ends tx_dq
