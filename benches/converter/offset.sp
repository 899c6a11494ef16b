Front-end offset near zero input
.include $ROOT/benches/converter/converter.inc
.param tclk = {1/57.6e6}

* One sample, 0.3 LSB above zero, with no warm-up
.param lsb = {vref/512}
vinp_source vinp_source 0 pwl(0 0 {tramp} {vref/2+0.15*lsb})
vinn_source vinn_source 0 pwl(0 0 {tramp} {vref/2-0.15*lsb})

* Fast clock and mode through kit buffers
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vmode mode_source 0 pwl(0 0 {tramp} {vdd})
xclk clk clk_source vddd 0 sg13g2_buf_1
xmode mode mode_source vddd 0 sg13g2_buf_1

.save v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn)
+ v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
.tran 0.2n {first_edge+24.5*tclk}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "offset: transient of one sample"
run
echo "offset: writing the waveforms"
wrdata offset.txt v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.sample_top) v(vinp_source) v(vinn_source) v(xdut.x_core.topp) v(xdut.x_core.topn) v(xdut.dp9) v(xdut.dp8) v(xdut.dp7) v(xdut.dp6) v(xdut.dp5) v(xdut.dp4) v(xdut.dp3) v(xdut.dp2) v(xdut.dp1) v(xdut.dp0)
.endc
.end
