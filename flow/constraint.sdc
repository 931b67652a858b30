current_design phy_ctrl

# CLOCKS
# clk_word, clk_ser and ck800 come from one tree and rise together. rd_clk is the read strobe's ck4.
create_clock -name clk_word -period 10.0 [get_ports clk_word]
create_clock -name clk_ser  -period 5.0  [get_ports clk_ser]
create_clock -name ck800    -period 1.25 [get_ports ck800]
create_clock -name rd_clk   -period 5.0  [get_ports rd_clk]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold  0.02 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# WORD CLOCK PORTS
set word_inputs  [get_ports {reg_addr* reg_wdata* reg_write}]
set word_outputs [get_ports {reg_rdata* pu_code* pd_code* vref_code* delay_row* delay_col* coarse* zq_en zq_sel zq_chop zq_pu_code* zq_pd_code*}]
set_input_delay  -clock clk_word -max 2.0 $word_inputs
set_input_delay  -clock clk_word -min 0.3 $word_inputs
set_output_delay -clock clk_word -max 2.0 $word_outputs
set_output_delay -clock clk_word -min 0.0 $word_outputs

# SERIAL CLOCK PORTS
set ser_outputs [get_ports {wr_byte* rd_cmd drive_en}]
set_output_delay -clock clk_ser -max 1.0 $ser_outputs
set_output_delay -clock clk_ser -min 0.0 $ser_outputs

# READ STROBE PORTS
set_input_delay -clock rd_clk -max 1.0 [get_ports rd_byte*]
set_input_delay -clock rd_clk -min 0.3 [get_ports rd_byte*]

# UI-STEP ENABLES
# The termination, preamps, receiver and divider take these in UI steps rather than on a ck800 edge, so each is bounded
# from its register's clock pin instead of against a ck800 edge outside.
set ui_outputs [get_ports {odt_en preamp_en rcv_en div_rst flush_en}]
set_output_delay -clock ck800 0.0 $ui_outputs
set_max_delay 0.9 -ignore_clock_latency -from [get_clocks ck800] -to $ui_outputs
set_false_path -hold -to $ui_outputs

# ASYNCHRONOUS INPUTS
# rst_n is released while every clock runs, into registers that idle until a command arrives. zq_cmp
# enters a two-register synchroniser, and dqs_rcv is sampled at every UI of the training window in any
# phase. Each keeps a bound on its wires to the registers.
set_input_delay -clock clk_word 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_input_delay -clock clk_word 0.0 [get_ports zq_cmp]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports zq_cmp]
set_false_path -hold -from [get_ports zq_cmp]
set_input_delay -clock ck800 0.0 [get_ports dqs_rcv]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports dqs_rcv]
set_false_path -hold -from [get_ports dqs_rcv]

# READ FIFO CROSSING
# rd_clk is asynchronous to clk_ser. The write count crosses in Gray code through two registers, and a
# FIFO word is read a fixed number of clk_ser cycles after it is written, so both keep a bound of half
# an rd_clk period and lose their hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks rd_clk] -to [get_clocks clk_ser]
set_false_path -hold -from [get_clocks rd_clk] -to [get_clocks clk_ser]

# FIFO SKIP FLAG
# div_rst sets the FIFO's skip flag asynchronously. It falls while the strobe divider still holds rd_clk low
# and rises after the flush has drained, so rd_clk is idle whenever the flag's set changes, and the path
# keeps no recovery or removal check.
set_false_path -from [get_clocks ck800] -to [get_clocks rd_clk]

# READ GATE SETTINGS
# The word-clock settings of the read gate (gate_pos, latency, train) change only while it idles, at
# least one clk_ser cycle ahead of the read command that starts it, so they have four ck800 cycles.
# The preamble samples are read on clk_word only after read_done, more than a clk_word cycle after the
# window closes, so they have two clk_word cycles.
set_multicycle_path -setup -end 4 -from [get_clocks clk_word] -to [get_clocks ck800]
set_multicycle_path -hold  -end 3 -from [get_clocks clk_word] -to [get_clocks ck800]
set_multicycle_path -setup -end 2 -from [get_clocks ck800] -to [get_clocks clk_word]
set_multicycle_path -hold  -end 1 -from [get_clocks ck800] -to [get_clocks clk_word]
