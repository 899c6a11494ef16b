* Cluvik analog core
.subckt cluvik_core VDDA VSSA VINP VINN VREF IBIAS RESET_N SAMPLE_TOP SAMPLE LATCH CHOP FAST
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ OUTP OUTN

* Input switches
x_switch_p VDDA VSSA VINP BUSP SAMPLE bootstrap_switch
x_switch_n VDDA VSSA VINN BUSN SAMPLE bootstrap_switch

* DAC halves
* XREF is VSSA on the P side and VREF on the N side, which puts 511 to 512 at zero input.
x_dac_p VDDA VSSA VREF VCM VSSA BUSP TOPP XP SAMPLE_TOP SAMPLE
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 cdac
x_dac_n VDDA VSSA VREF VCM VREF BUSN TOPN XN SAMPLE_TOP SAMPLE
+ DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 cdac

* Comparator and bias
x_comparator VDDA VSSA TOPP TOPN CHOP LATCH VBP OUTP OUTN comparator
x_bias VDDA VSSA VREF IBIAS FAST RESET_N VBP VCM bias_bank

* Wire loads
x_wire_topp TOPP VSSA cparasitic c=30f
x_wire_topn TOPN VSSA cparasitic c=30f
x_wire_busp BUSP VSSA cparasitic c=50f
x_wire_busn BUSN VSSA cparasitic c=50f
x_wire_xp XP VSSA cparasitic c=10f
x_wire_xn XN VSSA cparasitic c=10f
x_wire_vref VREF VSSA cparasitic c=200f
x_wire_vcm VCM VSSA cparasitic c=50f
.ends
