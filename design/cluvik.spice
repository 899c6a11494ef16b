* Cluvik converter
.subckt cluvik VDDA VSSA VDDD VSSD VINP VINN VREF IBIAS CLK RST_N START MODE DONE
+ D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0

* Analog core
x_core VDDA VSSA VINP VINN VREF IBIAS RESET_N SAMPLE_TOP SAMPLE LATCH CHOP FAST
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OUTP OUTN cluvik_core

* Comparator output buffers
x_buffer_comp_p COMP_P OUTP VDDD VSSD sg13g2_buf_1
x_buffer_comp_n COMP_N OUTN VDDD VSSD sg13g2_buf_1

* Input bridges
* The pins use one threshold so that a bridge never passes an unknown on an edge.
* Icarus would take 0 to x and x to 1 as two rising clock edges.
* Bridge delays are set because XSPICE defaults them to 1 ns.
a_pins [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(START VSSD) %vd(MODE VSSD)]
+ [clk_bit rst_n_bit start_bit mode_bit] pin_bridge
.model pin_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
a_comparator [%vd(COMP_P VSSD) %vd(COMP_N VSSD)] [comp_p_bit comp_n_bit] comparator_bridge
.model comparator_bridge adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p

* Control logic
* signoff replaces $ROOT with the project's root, in included files too, and links the build
* into each run folder because ngspice lowers the case of sim_args. Replace $ROOT yourself
* before a run by hand. The delay stands for the flops' clock to output.
a_logic [clk_bit rst_n_bit start_bit mode_bit comp_p_bit comp_n_bit]
+ [sample_top_bit sample_bit latch_bit chop_bit fast_bit
+ dp9_bit dp8_bit dp7_bit dp6_bit dp5_bit dp4_bit dp3_bit dp2_bit dp1_bit dp0_bit
+ dn9_bit dn8_bit dn7_bit dn6_bit dn5_bit dn4_bit dn3_bit dn2_bit dn1_bit dn0_bit
+ d10_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit done_bit] sar_control
.model sar_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_control.vvp"] delay=0.3n

* Output bridges
* The bridges drive fixed levels, so VDDD must be at its nominal 1.2 V where they meet the logic.
* The kit buffers after them run from VDDD and follow the corner's supply.
* An unknown drives 0 V. Icarus starts with RST_N already low and sees no edge on it, so the
* flops stay unknown until the first CLK edges under reset. Hold RST_N low for a whole CLK cycle.
a_outputs [sample_top_bit sample_bit latch_bit chop_bit fast_bit
+ dp9_bit dp8_bit dp7_bit dp6_bit dp5_bit dp4_bit dp3_bit dp2_bit dp1_bit dp0_bit
+ dn9_bit dn8_bit dn7_bit dn6_bit dn5_bit dn4_bit dn3_bit dn2_bit dn1_bit dn0_bit
+ d10_bit d9_bit d8_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit done_bit]
+ [%vd(SAMPLE_TOP_RAW VSSD) %vd(SAMPLE_RAW VSSD) %vd(LATCH_RAW VSSD) %vd(CHOP_RAW VSSD) %vd(FAST_RAW VSSD)
+ %vd(DP9_RAW VSSD) %vd(DP8_RAW VSSD) %vd(DP7_RAW VSSD) %vd(DP6_RAW VSSD) %vd(DP5_RAW VSSD)
+ %vd(DP4_RAW VSSD) %vd(DP3_RAW VSSD) %vd(DP2_RAW VSSD) %vd(DP1_RAW VSSD) %vd(DP0_RAW VSSD)
+ %vd(DN9_RAW VSSD) %vd(DN8_RAW VSSD) %vd(DN7_RAW VSSD) %vd(DN6_RAW VSSD) %vd(DN5_RAW VSSD)
+ %vd(DN4_RAW VSSD) %vd(DN3_RAW VSSD) %vd(DN2_RAW VSSD) %vd(DN1_RAW VSSD) %vd(DN0_RAW VSSD)
+ %vd(D10_RAW VSSD) %vd(D9_RAW VSSD) %vd(D8_RAW VSSD) %vd(D7_RAW VSSD) %vd(D6_RAW VSSD) %vd(D5_RAW VSSD)
+ %vd(D4_RAW VSSD) %vd(D3_RAW VSSD) %vd(D2_RAW VSSD) %vd(D1_RAW VSSD) %vd(D0_RAW VSSD) %vd(DONE_RAW VSSD)]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=100p t_fall=100p

* Core control buffers
* The bias bank precharges VCM while the reset pin is low.
x_buffer_reset RESET_N RST_N VDDD VSSD sg13g2_buf_1
x_buffer_sample_top SAMPLE_TOP SAMPLE_TOP_RAW VDDD VSSD sg13g2_buf_4
x_buffer_sample SAMPLE SAMPLE_RAW VDDD VSSD sg13g2_buf_4
x_buffer_latch LATCH LATCH_RAW VDDD VSSD sg13g2_buf_4
x_buffer_chop CHOP CHOP_RAW VDDD VSSD sg13g2_buf_1
x_buffer_fast FAST FAST_RAW VDDD VSSD sg13g2_buf_1

* DAC word buffers
x_buffer_dp9 DP9 DP9_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp8 DP8 DP8_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp7 DP7 DP7_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp6 DP6 DP6_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp5 DP5 DP5_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp4 DP4 DP4_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp3 DP3 DP3_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp2 DP2 DP2_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp1 DP1 DP1_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dp0 DP0 DP0_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn9 DN9 DN9_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn8 DN8 DN8_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn7 DN7 DN7_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn6 DN6 DN6_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn5 DN5 DN5_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn4 DN4 DN4_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn3 DN3 DN3_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn2 DN2 DN2_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn1 DN1 DN1_RAW VDDD VSSD sg13g2_buf_1
x_buffer_dn0 DN0 DN0_RAW VDDD VSSD sg13g2_buf_1

* Word and done buffers
x_buffer_d10 D10 D10_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d9 D9 D9_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d8 D8 D8_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d7 D7 D7_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d6 D6 D6_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d5 D5 D5_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d4 D4 D4_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d3 D3 D3_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d2 D2 D2_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d1 D1 D1_RAW VDDD VSSD sg13g2_buf_1
x_buffer_d0 D0 D0_RAW VDDD VSSD sg13g2_buf_1
x_buffer_done DONE DONE_RAW VDDD VSSD sg13g2_buf_1
.ends
