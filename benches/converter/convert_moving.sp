Fast conversion of a moving input near mid-scale
.include $ROOT/benches/converter/converter.inc
.param tclk = {1/57.6e6}
.param tsample = {24*tclk}

* Sine just above half the sample rate, -0.5 dBFS
* Successive samples sit on alternate zero crossings, at the slope of a 1.2 MHz sine at -0.5 dBFS, and each
* lies 1.4 LSB further along its crossing than the last: the first about 0.5 LSB before a rising crossing,
* moving towards mid-scale, and the others up to about 9 LSB past theirs, moving away from it. The
* effective sampling instant lies about 1.5 ns before the deck's clock edge.
.param amplitude = {0.9441*vref/2}
.param amplitude_lsb = {0.9441*512}
.param step_lsb = 1.4
.param first_lsb = -0.5
.param frequency = {0.5/tsample + step_lsb/amplitude_lsb/(6.28318531*tsample)}
.param tzero = {first_edge - 1.5n - first_lsb/(amplitude_lsb*6.28318531*frequency)}
bvinp vinp_source 0 v = min(time/tramp, 1)*(vref/2 + amplitude*sin(2*pi*frequency*(time-tzero)))
bvinn vinn_source 0 v = min(time/tramp, 1)*(vref/2 - amplitude*sin(2*pi*frequency*(time-tzero)))

* Fast clock and mode through kit buffers
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vmode mode_source 0 pwl(0 0 {tramp} {vdd})
xclk clk clk_source vddd 0 sg13g2_buf_1
xmode mode mode_source vddd 0 sg13g2_buf_1

* Eight samples
.save v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn)
+ v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
.tran 0.2n {first_edge+192.5*tclk} 0 0.2n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "moving: transient of eight fast samples"
run
echo "moving: writing the waveforms"
wrdata moving.txt v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn) v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
.endc
.end
