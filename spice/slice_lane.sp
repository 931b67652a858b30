* DQ0 lane of the byte slice with both DQS directions

.subckt slice_lane dq_pad dqs_pad_t dqs_pad_c
+ others_pad
+ d0 d1 d2 d3 d4 d5 d6 d7 dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
+ ck200 ck200b ck400 ck400b ck800 ck800b
+ dqs_ck200 dqs_ck200b dqs_ck400 dqs_ck400b dqs_ck800 dqs_ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ dqs_odt_quad dqs_odt_pair dqs_pu_on_quad dqs_pu_on_pair dqs_pd_on_quad dqs_pd_on_pair
+ rcv_en flush_en div_rst preamp_en
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0
+ pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ coarse row7 row6 row5 row4 row3 row2 row1 row0
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ qr3 qr2 qr1 qr0 qf3 qf2 qf1 qf0 ck4_rise ck4_fall
+ vddq_die vssq_die vdd vss vddq vssq

* SUPPLY NETWORK
Xpdn_vddq vddq vddq_die vssq vssq_die pdn_vddq
Xpdn_vdd vdd vdd_die pdn_vdd

* Each launch path has its own supply branch, so the bench can read its current. Estimated grid resistance.
Rgrid_dq_vdd vdd_die vdd_dq 0.1
Rgrid_dq_vddq vddq_die vddq_dq 0.05
Rgrid_dqs_vdd vdd_die vdd_dqs 0.1
Rgrid_dqs_vddq vddq_die vddq_dqs 0.05

* WRITE
Xtx_dq d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b
+ odt_quad odt_pair pu_on_quad pu_on_pair pd_on_quad pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ dq_pad vdd_dq vss vddq_dq vssq_die tx_dq
Xtx_dqs dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
+ dqs_ck200 dqs_ck200b dqs_ck400 dqs_ck400b dqs_ck800 dqs_ck800b
+ dqs_odt_quad dqs_odt_pair dqs_pu_on_quad dqs_pu_on_pair dqs_pd_on_quad dqs_pd_on_pair
+ pu_code6 pu_code5 pu_code4 pu_code3 pu_code2 pu_code1 pu_code0 pd_code6 pd_code5 pd_code4 pd_code3 pd_code2 pd_code1 pd_code0
+ dqs_pad_t dqs_pad_c vdd_dqs vss vddq_dqs vssq_die tx_dqs

* READ
Xvref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vref vddq_die vssq_die rx_vref_dac
Xrx_dqs dqs_pad_t dqs_pad_c rcv_en flush_en ck800 coarse row7 row6 row5 row4 row3 row2 row1 row0
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ div_rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd_die vss rx_dqs
Xrx_dq dq_pad vref preamp_en clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall
+ qr3 qr2 qr1 qr0 qf3 qf2 qf1 qf0 vdd_die vss vddq_die vssq_die rx_dq

* SEVEN OTHER READ PATHS
* The other DQ of the byte load the strobe clocks, the divider outputs and Vref as DQ0 does. ngspice hands
* an instance's m to every subcircuit inside it and refuses one without parameters, so m=7 cannot sit on
* rx_dq. Its cells carry the multiplier instead, wired as rx_dq wires them, with its route loads times seven.
Xpreamp_others others_pad vref preamp_en others_amp_p others_amp_n vdd_die vss rx_preamp m=7
XCvref_others_q vref vddq_die cap_cmim w=30e-6 l=30e-6 m=63   $ nine units a DQ, as in rx_dq
XCvref_others_s vref vssq_die cap_cmim w=30e-6 l=30e-6 m=28   $ four units a DQ, as in rx_dq
Xsampler_rise_others others_amp_p others_amp_n clk_rise others_rise_p others_rise_n vdd_die vss rx_sampler m=7
Xsampler_fall_others others_amp_p others_amp_n clk_fall others_fall_p others_fall_n vdd_die vss rx_sampler m=7
Xdemux_rise_others others_rise_p ck2_fall ck4_fall others_qr3 others_qr2 others_qr1 others_qr0 vdd_die vss rx_demux m=7
Xdemux_fall_others others_fall_p ck2_rise ck4_rise others_qf3 others_qf2 others_qf1 others_qf0 vdd_die vss rx_demux m=7
Cwire_others_pad others_pad vss 70f
Cwire_others_vref vref vss 70f
Cwire_others_amp_p others_amp_p vss 35f
Cwire_others_amp_n others_amp_n vss 35f
Cwire_others_rise_p others_rise_p vss 28f
Cwire_others_fall_p others_fall_p vss 28f

* WIRES
Cwire_clk_rise clk_rise vss 4f  $ estimated wire load
Cwire_clk_fall clk_fall vss 4f  $ estimated wire load
Cwire_vref vref vssq_die 6f  $ estimated wire load
.ends slice_lane
