Four fast samples of a sine
.include $ROOT/benches/converter.inc
.param tclk = {1/57.6e6}

* Sine at 15/32 of the sample rate, 0.9 of full scale
* Successive samples step 168.75 degrees, so the phase below spreads the four measured samples over the
* range with a steep slope at both warm-up samples, where the aperture delay is measured.
.param frequency = {15/32*2.4e6}
.param amplitude = {0.45*vref}
.param phase = {16*3.14159265/180}
bvinp vinp_source 0 v = min(time/tramp, 1)*(vref/2 + amplitude*sin(2*3.14159265*frequency*time + phase))
bvinn vinn_source 0 v = min(time/tramp, 1)*(vref/2 - amplitude*sin(2*3.14159265*frequency*time + phase))

* Fast clock and mode through kit buffers
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vmode mode_source 0 pwl(0 0 {tramp} {vdd})
xclk clk clk_source vddd 0 sg13g2_buf_1
xmode mode mode_source vddd 0 sg13g2_buf_1

.save v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.vcm)
+ v(xdut.x_core.topp) v(xdut.x_core.topn) v(xdut.x_core.x_dac_p.bottom9) v(xdut.x_core.x_dac_n.bottom9)
.tran 0.1n {tramp+152*tclk}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata agreement.txt v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.vcm) v(xdut.x_core.topp) v(xdut.x_core.topn) v(xdut.x_core.x_dac_p.bottom9) v(xdut.x_core.x_dac_n.bottom9)
.endc
.end
