Sine samples and aperture delay in fast mode
.include $ROOT/benches/converter/converter.inc
.param tclk = {1/57.6e6}
.param tsample = {24*tclk}

* Sine at 15/32 of the sample rate, 0.9 of full scale
* Successive samples step 168.75 degrees. Samples 1 and 2, the first after reset, sit on a rising and
* near a falling zero crossing, where the aperture delay is measured, and samples 3 to 6 spread over
* -0.71 to +0.83 of the amplitude.
.param frequency = {15/32*2.4e6}
.param amplitude = {0.45*vref}
.param tzero = {first_edge-1.5n}
bvinp vinp_source 0 v = min(time/tramp, 1)*(vref/2 + amplitude*sin(2*pi*frequency*(time-tzero)))
bvinn vinn_source 0 v = min(time/tramp, 1)*(vref/2 - amplitude*sin(2*pi*frequency*(time-tzero)))

* Fast clock and mode through kit buffers
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vmode mode_source 0 pwl(0 0 {tramp} {vdd})
xclk clk clk_source vddd 0 sg13g2_buf_1
xmode mode mode_source vddd 0 sg13g2_buf_1

* Input path alone
* A second analog core with its own bias bank samples the same sine at the converter's nominal edges,
* with the same loads. Its comparator never latches and its DAC holds the first trial code, so the top
* plates show the held input 15 ns after each edge, and bit 8 then steps the DAC by a quarter of full
* scale, which gives the attenuation.
rinput_path_p vinp_source path_vinp 1k
rinput_path_n vinn_source path_vinn 1k
rpath_ref vref_source path_vref 50
ipath_bias path_ibias 0 pwl(0 0 {tramp} {ibias})
vpath_top_source path_top_source 0 pulse(0 {vdd} {first_edge-1.5*tclk} {tedge} {tedge} {1.5*tclk-tedge} {tsample})
vpath_sample_source path_sample_source 0 pulse(0 {vdd} {first_edge-1.5*tclk} {tedge} {tedge} {2*tclk-tedge} {tsample})
vpath_step_source path_step_source 0 pulse(0 {vdd} {first_edge+16n} {tedge} {tedge} {6n-tedge} {tsample})
vpath_step_b_source path_step_b_source 0 pulse({vdd} 0 {first_edge+16n} {tedge} {tedge} {6n-tedge} {tsample})
xpath_top path_sample_top path_top_source vddd 0 sg13g2_buf_4
xpath_sample path_sample path_sample_source vddd 0 sg13g2_buf_4
xpath_step path_step path_step_source vddd 0 sg13g2_buf_1
xpath_step_b path_step_b path_step_b_source vddd 0 sg13g2_buf_1
xpath vdda 0 path_vinp path_vinn path_vref path_ibias rst_n path_sample_top path_sample 0 0 vdda
+ vdda path_step 0 0 0 0 0 0 0 0
+ 0 path_step_b vdda vdda vdda vdda vdda vdda vdda vdda
+ path_outp path_outn cluvik_core

* Two samples at zero crossings and four sine samples
.save v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn)
+ v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
+ v(path_sample_top) v(xpath.topp) v(xpath.topn)
.tran 0.2n {first_edge+144.5*tclk}

* The sine's settings, for the model's half of the comparison
.csparam sine_frequency = {frequency}
.csparam sine_amplitude = {2*amplitude}
.csparam sine_zero = {tzero}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "agreement: transient of six fast samples"
run
echo "agreement: writing the waveforms"
echo "sine_frequency_hz = $&sine_frequency"
echo "sine_amplitude_v = $&sine_amplitude"
echo "sine_zero_s = $&sine_zero"
wrdata agreement.txt v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn) v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0) v(path_sample_top) v(xpath.topp) v(xpath.topn)
.endc
.end
