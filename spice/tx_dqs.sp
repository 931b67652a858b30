* DQS write path: true and complement copies of the DQ write path

.subckt tx_dqs dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_t pad_c vdd vss vddq vssq

xtrue dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_t vdd vss vddq vssq tx_dq
xcomp dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_c vdd vss vddq vssq tx_dq
.ends tx_dqs
