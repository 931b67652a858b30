* DQ write path: 8:1 serialiser tree, six pre-drivers and six slices

.subckt tx_dq d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b odt5 odt4 odt3 odt2 odt1 odt0 pu_on5 pu_on4 pu_on3 pu_on2 pu_on1 pu_on0 pd_on5 pd_on4 pd_on3 pd_on2 pd_on1 pd_on0
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad vdd vss vddq vssq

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
xp5 ser odt5 pu_on5 pd_on5 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_5 pu_g5_5 pu_g4_5 pu_g3_5 pu_g2_5 pu_g1_5 pu_g0_5 pd_g6_5 pd_g5_5 pd_g4_5 pd_g3_5 pd_g2_5 pd_g1_5 pd_g0_5 vddq vssq tx_predriver
xt5 pu_g6_5 pu_g5_5 pu_g4_5 pu_g3_5 pu_g2_5 pu_g1_5 pu_g0_5 pd_g6_5 pd_g5_5 pd_g4_5 pd_g3_5 pd_g2_5 pd_g1_5 pd_g0_5 pad vddq vssq tx_slice
xp4 ser odt4 pu_on4 pd_on4 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_4 pu_g5_4 pu_g4_4 pu_g3_4 pu_g2_4 pu_g1_4 pu_g0_4 pd_g6_4 pd_g5_4 pd_g4_4 pd_g3_4 pd_g2_4 pd_g1_4 pd_g0_4 vddq vssq tx_predriver
xt4 pu_g6_4 pu_g5_4 pu_g4_4 pu_g3_4 pu_g2_4 pu_g1_4 pu_g0_4 pd_g6_4 pd_g5_4 pd_g4_4 pd_g3_4 pd_g2_4 pd_g1_4 pd_g0_4 pad vddq vssq tx_slice
xp3 ser odt3 pu_on3 pd_on3 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_3 pu_g5_3 pu_g4_3 pu_g3_3 pu_g2_3 pu_g1_3 pu_g0_3 pd_g6_3 pd_g5_3 pd_g4_3 pd_g3_3 pd_g2_3 pd_g1_3 pd_g0_3 vddq vssq tx_predriver
xt3 pu_g6_3 pu_g5_3 pu_g4_3 pu_g3_3 pu_g2_3 pu_g1_3 pu_g0_3 pd_g6_3 pd_g5_3 pd_g4_3 pd_g3_3 pd_g2_3 pd_g1_3 pd_g0_3 pad vddq vssq tx_slice
xp2 ser odt2 pu_on2 pd_on2 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_2 pu_g5_2 pu_g4_2 pu_g3_2 pu_g2_2 pu_g1_2 pu_g0_2 pd_g6_2 pd_g5_2 pd_g4_2 pd_g3_2 pd_g2_2 pd_g1_2 pd_g0_2 vddq vssq tx_predriver
xt2 pu_g6_2 pu_g5_2 pu_g4_2 pu_g3_2 pu_g2_2 pu_g1_2 pu_g0_2 pd_g6_2 pd_g5_2 pd_g4_2 pd_g3_2 pd_g2_2 pd_g1_2 pd_g0_2 pad vddq vssq tx_slice
xp1 ser odt1 pu_on1 pd_on1 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_1 pu_g5_1 pu_g4_1 pu_g3_1 pu_g2_1 pu_g1_1 pu_g0_1 pd_g6_1 pd_g5_1 pd_g4_1 pd_g3_1 pd_g2_1 pd_g1_1 pd_g0_1 vddq vssq tx_predriver
xt1 pu_g6_1 pu_g5_1 pu_g4_1 pu_g3_1 pu_g2_1 pu_g1_1 pu_g0_1 pd_g6_1 pd_g5_1 pd_g4_1 pd_g3_1 pd_g2_1 pd_g1_1 pd_g0_1 pad vddq vssq tx_slice
xp0 ser odt0 pu_on0 pd_on0 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ pu_g6_0 pu_g5_0 pu_g4_0 pu_g3_0 pu_g2_0 pu_g1_0 pu_g0_0 pd_g6_0 pd_g5_0 pd_g4_0 pd_g3_0 pd_g2_0 pd_g1_0 pd_g0_0 vddq vssq tx_predriver
xt0 pu_g6_0 pu_g5_0 pu_g4_0 pu_g3_0 pu_g2_0 pu_g1_0 pu_g0_0 pd_g6_0 pd_g5_0 pd_g4_0 pd_g3_0 pd_g2_0 pd_g1_0 pd_g0_0 pad vddq vssq tx_slice
.ends tx_dq
