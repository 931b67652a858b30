* DQS receive path: receiver, flush stage, delay line and strobe divider

.subckt rx_dqs dqs_t dqs_c en flush_en ck800 coarse row7 row6 row5 row4 row3 row2 row1 row0
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ rst clk_rise clk_fall ck2_rise ck4_rise ck2_fall ck4_fall vdd vss
Xreceiver dqs_t dqs_c en strobe_b vdd vss rx_dqs_receiver
Xflush strobe_b flush_en ck800 strobe vdd vss dqs_flush
Xline strobe coarse row7 row6 row5 row4 row3 row2 row1 row0
+ col15 col14 col13 col12 col11 col10 col9 col8 col7 col6 col5 col4 col3 col2 col1 col0
+ clk_rise clk_fall vdd vss dqs_delay_line
Xdivider clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss rx_strobe_divider

* STROBE ROUTES
* estimated wire load: clk_rise and clk_fall each run about 300 um past the eight DQ samplers
Cwire_rise clk_rise vss 60f
Cwire_fall clk_fall vss 60f

* DIVIDER ROUTES
* estimated wire load: each divider output runs the same 300 um to the eight DQ demultiplexers
Cwire_ck2_rise ck2_rise vss 60f
Cwire_ck4_rise ck4_rise vss 60f
Cwire_ck2_fall ck2_fall vss 60f
Cwire_ck4_fall ck4_fall vss 60f
.ends rx_dqs
