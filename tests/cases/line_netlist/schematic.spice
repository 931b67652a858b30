* Strobe path of two stages, the flush stage and one unit cap, in the schematic's hierarchy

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

.subckt dqs_delay_line in coarse row0 col0 clk_rise clk_fall vdd vss
xcoarse in coarse line_in vdd vss dqs_delay_coarse
xstage1 line_in n1 vdd vss dqs_delay_stage
xunit1 n1 row0 col0 vss vdd vdd vss dqs_delay_unit
xstage2 n1 n2 vdd vss dqs_delay_stage
xdriver n2 clk_rise clk_fall vdd vss dqs_delay_driver
.ends

.subckt dqs_delay_coarse in coarse out vdd vss
XMSP coarse_b coarse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMSN coarse_b coarse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMAP1 bypass in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMAP2 bypass coarse_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMAN1 bypass in bypass_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMAN2 bypass_stack coarse_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMGP1 c0 in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMGP2 c0 coarse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMGN1 c0 in gate_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMGN2 gate_stack coarse vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCP1 c1 c0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
XMCN1 c1 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMTP1 through c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMTP2 through coarse vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMTN1 through c1 through_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMTN2 through_stack coarse vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOP1 out bypass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMOP2 out through vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMON1 out bypass out_stack vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMON2 out_stack through vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
.ends

.subckt dqs_delay_stage in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=1 m=1
XMN out in vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends

.subckt dqs_delay_unit node row col next high vdd vss
XC1 node plate cap_cmim w=2.4e-6 l=2.4e-6 m=1
XMA plate vdd mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMR mid row stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMC stack col vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMF mid next vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMQ mid row high vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMH mid col high vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt dqs_delay_driver in clk_rise clk_fall vdd vss
XMPR1 r1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNR1 r1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPR2 clk_rise r1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XMNR2 clk_rise r1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMPF1 f1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNF1 f1 in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMPF2 f2 f1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMNF2 f2 f1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMPF3 clk_fall f2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1
XMNF3 clk_fall f2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends

.subckt rx_strobe_divider clk_rise clk_fall rst ck2_rise ck4_rise ck2_fall ck4_fall vdd vss
XMN1 ck2_rise clk_rise vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt rx_sampler inp inn clk outp outn vdd vss
XMN1 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
