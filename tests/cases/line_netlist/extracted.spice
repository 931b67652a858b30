* Strobe path of two stages, the flush stage and one unit cap, the delay line flat as an extraction writes it

.subckt rx_dqs_receiver dqs_t dqs_c en out_b vdd vss
XMP1 out_b dqs_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN1 out_b dqs_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt dqs_flush strobe_b flush_en ck800 strobe vdd vss
XMgpa flush_b flush_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMgna flush_b flush_en gate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMgnb gate_mid ck800 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMopa strobe strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMopb strobe flush_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMona strobe strobe_b out_mid vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMonb out_mid flush_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends

* dqs_delay_line, extracted by Magic
.subckt dqs_delay_line in coarse row0 col0 clk_rise clk_fall vdd vss
X0 vdd xdriver_r1 clk_rise vdd sg13_lv_pmos w=1e-05 l=1.3e-07 ng=1 m=1
X1 clk_rise xdriver_r1 vdd vdd sg13_lv_pmos w=1e-05 l=1.3e-07 ng=1 m=1
X2 clk_rise xdriver_r1 vss vss sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1 m=1
X3 vss xdriver_r1 clk_rise vss sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1 m=1
X4 xdriver_r1 n2 vdd vdd sg13_lv_pmos w=3e-06 l=1.3e-07 ng=1 m=1
X5 vss n2 xdriver_r1 vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X6 xdriver_f1 n2 vdd vdd sg13_lv_pmos w=3e-06 l=1.3e-07 ng=1 m=1
X7 xdriver_f1 n2 vss vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X8 xdriver_f2 xdriver_f1 vdd vdd sg13_lv_pmos w=8e-06 l=1.3e-07 ng=1 m=1
X9 xdriver_f2 xdriver_f1 vss vss sg13_lv_nmos w=4e-06 l=1.3e-07 ng=1 m=1
X10 clk_fall xdriver_f2 vdd vdd sg13_lv_pmos w=2e-05 l=1.3e-07 ng=2 m=1
X11 clk_fall xdriver_f2 vss vss sg13_lv_nmos w=1e-05 l=1.3e-07 ng=2 m=1
X12 n2 n1 vdd vdd sg13_lv_pmos w=6.5e-06 l=1.3e-07 ng=1 m=1
X13 n2 n1 vss vss sg13_lv_nmos w=3e-06 l=1.3e-07 ng=1 m=1
X14 n1 xunit1_plate cap_cmim w=2.4e-06 l=2.4e-06 m=1
X15 xunit1_plate vdd xunit1_mid vss sg13_lv_nmos w=3e-07 l=1.3e-07 ng=1 m=1
X16 xunit1_mid row0 xunit1_stack vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X17 xunit1_stack col0 vss vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X18 xunit1_mid vss vss vss sg13_lv_nmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X19 xunit1_mid row0 vdd vdd sg13_lv_pmos w=3e-07 l=1.3e-07 ng=1 m=1
X20 vdd col0 xunit1_mid vdd sg13_lv_pmos w=3e-07 l=1.3e-07 ng=1 m=1
X21 vdd line_in n1 vdd sg13_lv_pmos w=6.5e-06 l=1.3e-07 ng=1 m=1
X22 n1 line_in vss vss sg13_lv_nmos w=3e-06 l=1.3e-07 ng=1 m=1
X23 xcoarse_coarse_b coarse vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07 ng=1 m=1
X24 xcoarse_coarse_b coarse vss vss sg13_lv_nmos w=5e-07 l=1.3e-07 ng=1 m=1
X25 vdd in xcoarse_bypass vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X26 xcoarse_bypass xcoarse_coarse_b vdd vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X27 xcoarse_bypass in xcoarse_bypass_stack vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1
X28 xcoarse_bypass_stack xcoarse_coarse_b vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1
X29 xcoarse_c0 in vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07 ng=1 m=1
X30 xcoarse_c0 coarse vdd vdd sg13_lv_pmos w=1e-06 l=1.3e-07 ng=1 m=1
X31 xcoarse_gate_stack in xcoarse_c0 vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=1
X32 xcoarse_gate_stack coarse vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m=1
X33 xcoarse_c1 xcoarse_c0 vdd vdd sg13_lv_pmos w=1.1e-06 l=1.3e-07 ng=1 m=1
X34 xcoarse_c1 xcoarse_c0 vss vss sg13_lv_nmos w=5e-07 l=1.3e-07 ng=1 m=1
X35 xcoarse_through xcoarse_c1 vdd vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X36 xcoarse_through coarse vdd vdd sg13_lv_pmos w=1.5e-06 l=1.3e-07 ng=1 m=1
X37 xcoarse_through xcoarse_c1 xcoarse_through_stack vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1
X38 xcoarse_through_stack coarse vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1 m=1
X39 line_in xcoarse_bypass vdd vdd sg13_lv_pmos w=4e-06 l=1.3e-07 ng=1 m=1
X40 line_in xcoarse_through vdd vdd sg13_lv_pmos w=4e-06 l=1.3e-07 ng=1 m=1
X41 line_in xcoarse_bypass xcoarse_out_stack vss sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1 m=1
X42 xcoarse_out_stack xcoarse_through vss vss sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1 m=1
Cw0 n1 vss 3.1e-15
Cw1 n1 n2 2.2e-16
Cw2 line_in vss 1.8e-15
Cw3 xcoarse_c0 vss 4.4e-16
Cw4 clk_rise clk_fall 1.2e-16
.ends dqs_delay_line

.subckt rx_strobe_divider clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss
XMN1 ck2_rise clk_rise vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt rx_sampler inp inn clk outp outn vdd vss
XMN1 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
