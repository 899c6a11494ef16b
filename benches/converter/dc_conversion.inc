* DC conversion body
.include $ROOT/benches/converter/converter.inc

* The deck gives the number of warm-up words and each input as a fractional 10-bit code, code0 to code3.
* Each new level is applied during the previous sample's conversion, after its sampling edge.
.param lsb = {vref/512}
.param vd0 = {(code0-511.5)*lsb}
.param vd1 = {(code1-511.5)*lsb}
.param vd2 = {(code2-511.5)*lsb}
.param vd3 = {(code3-511.5)*lsb}
.param tstep1 = {first_edge+(10+24*warmups)*tclk}
.param tstep2 = {tstep1+24*tclk}
.param tstep3 = {tstep2+24*tclk}
vinp_source vinp_source 0 pwl(0 0 {tramp} {vref/2+vd0/2} {tstep1} {vref/2+vd0/2} {tstep1+2n} {vref/2+vd1/2}
+ {tstep2} {vref/2+vd1/2} {tstep2+2n} {vref/2+vd2/2} {tstep3} {vref/2+vd2/2} {tstep3+2n} {vref/2+vd3/2})
vinn_source vinn_source 0 pwl(0 0 {tramp} {vref/2-vd0/2} {tstep1} {vref/2-vd0/2} {tstep1+2n} {vref/2-vd1/2}
+ {tstep2} {vref/2-vd1/2} {tstep2+2n} {vref/2-vd2/2} {tstep3} {vref/2-vd2/2} {tstep3+2n} {vref/2-vd3/2})

* Clock and mode through kit buffers
vclk clk_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vmode mode_source 0 pwl(0 0 {tramp} {vdd*fast_mode})
xclk clk clk_source vddd 0 sg13g2_buf_1
xmode mode mode_source vddd 0 sg13g2_buf_1

* Warm-up and four measured samples
.save v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.sample_top) v(xdut.latch) v(vinp_source) v(vinn_source) v(vref) v(ibias)
+ i(vdda) i(vref_source) i(vibias_sense)
.tran 0.2n {first_edge+(96.5+24*warmups)*tclk} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "conversion: transient of the warm-up and four samples"
run
echo "conversion: writing the waveforms"
wrdata conversion.txt v(vdda) v(clk) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.sample_top) v(xdut.latch) v(vinp_source) v(vinn_source) v(vref) v(ibias) i(vdda) i(vref_source) i(vibias_sense)
.endc
.end
