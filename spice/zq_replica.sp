* ZQ replicas: pull-up against the reference on zq, pull-up copy against pull-down under trim on inner

.subckt zq_replica en zq_sel zq_chop pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0 zq inner zq_cmp vddq vssq

* PULL-UP AGAINST THE REFERENCE
xpz vddq vssq en vssq pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ vssq vssq vssq vssq vssq vssq vssq
+ zpu_g7 zpu_g6 zpu_g5 zpu_g4 zpu_g3 zpu_g2 zpu_g1 zpu_g0 zpd_g7 zpd_g6 zpd_g5 zpd_g4 zpd_g3 zpd_g2 zpd_g1 zpd_g0
+ vddq vssq tx_predriver
xtz zpu_g7 zpu_g6 zpu_g5 zpu_g4 zpu_g3 zpu_g2 zpu_g1 zpu_g0 zpd_g7 zpd_g6 zpd_g5 zpd_g4 zpd_g3 zpd_g2 zpd_g1 zpd_g0
+ zq vddq vssq tx_slice

* PULL-UP COPY AGAINST THE PULL-DOWN
xpc vddq vssq en vssq pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ vssq vssq vssq vssq vssq vssq vssq
+ cpu_g7 cpu_g6 cpu_g5 cpu_g4 cpu_g3 cpu_g2 cpu_g1 cpu_g0 cpd_g7 cpd_g6 cpd_g5 cpd_g4 cpd_g3 cpd_g2 cpd_g1 cpd_g0
+ vddq vssq tx_predriver
xtc cpu_g7 cpu_g6 cpu_g5 cpu_g4 cpu_g3 cpu_g2 cpu_g1 cpu_g0 cpd_g7 cpd_g6 cpd_g5 cpd_g4 cpd_g3 cpd_g2 cpd_g1 cpd_g0
+ inner vddq vssq tx_slice
xpd vssq vssq vssq en vssq vssq vssq vssq vssq vssq vssq
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ dpu_g7 dpu_g6 dpu_g5 dpu_g4 dpu_g3 dpu_g2 dpu_g1 dpu_g0 dpd_g7 dpd_g6 dpd_g5 dpd_g4 dpd_g3 dpd_g2 dpd_g1 dpd_g0
+ vddq vssq tx_predriver
xtd dpu_g7 dpu_g6 dpu_g5 dpu_g4 dpu_g3 dpu_g2 dpu_g1 dpu_g0 dpd_g7 dpd_g6 dpd_g5 dpd_g4 dpd_g3 dpd_g2 dpd_g1 dpd_g0
+ inner vddq vssq tx_slice

* REFERENCE
* The replica makes its own VDDQ/2 rather than using rx_vref_dac, which holds the trained read level (about
* 70 % of VDDQ) and would have to leave it, and settle back, for every calibration.
xrtop vddq vref vssq rppd w=1e-6 l=231e-6 m=1 b=0    $ 60 kohm: 10 uA through the divider
xrbot vref vssq vssq rppd w=1e-6 l=231e-6 m=1 b=0    $ same as the top, so the ratio holds over corners
xctop vddq vref cap_cmim w=10e-6 l=10e-6 m=1          $ 150 fF each way, split so vref follows VDDQ
xcbot vref vssq cap_cmim w=10e-6 l=10e-6 m=1

* COMPARATOR
xcmp zq inner vref zq_sel zq_chop en zq_cmp vddq vssq zq_comparator
.ends zq_replica
