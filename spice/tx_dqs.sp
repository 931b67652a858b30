* DQS write path: true and complement copies of the DQ write path

.subckt tx_dqs dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt5 odt4 odt3 odt2 odt1 odt0 pu_on5 pu_on4 pu_on3 pu_on2 pu_on1 pu_on0 pd_on5 pd_on4 pd_on3 pd_on2 pd_on1 pd_on0
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_t pad_c vdd vss vddq vssq

xtrue dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt5 odt4 odt3 odt2 odt1 odt0 pu_on5 pu_on4 pu_on3 pu_on2 pu_on1 pu_on0 pd_on5 pd_on4 pd_on3 pd_on2 pd_on1 pd_on0
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_t vdd vss vddq vssq tx_dq
xcomp dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt5 odt4 odt3 odt2 odt1 odt0 pu_on5 pu_on4 pu_on3 pu_on2 pu_on1 pu_on0 pd_on5 pd_on4 pd_on3 pd_on2 pd_on1 pd_on0
+ pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 pad_c vdd vss vddq vssq tx_dq
.ends tx_dqs
