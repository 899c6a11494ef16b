Slow to fast mode change
.include $ROOT/benches/converter.inc
.param tslow = {1/2.4e6}
.param tfast = {1/57.6e6}
.param tclk = {tslow}

* Switch point one slow cycle before the second slow DONE, while both clocks are low
.param tswitch = {52.75*tslow}

* DC input at the code centre near +0.3 of full scale
.param vd = {(665-511.5)*vref/512}
vinp_source vinp_source 0 pwl(0 0 {tramp} {vref/2+vd/2})
vinn_source vinn_source 0 pwl(0 0 {tramp} {vref/2-vd/2})

* Clock from a kit multiplexer, mode through a kit buffer
vslow slow_source 0 pulse(0 {vdd} {tslow} {tedge} {tedge} {tslow/2-tedge} {tslow})
vfast fast_source 0 pulse(0 {vdd} {tswitch+tfast/2} {tedge} {tedge} {tfast/2-tedge} {tfast})
vselect select_source 0 pwl(0 0 {tswitch} 0 {tswitch+tedge} {vdd})
xselect select select_source vddd 0 sg13g2_buf_1
xclock clk slow_source fast_source select vddd 0 sg13g2_mux2_1
xmode mode select_source vddd 0 sg13g2_buf_1

.save v(vdda) v(clk) v(mode) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 0.2n {tswitch+150*tfast} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata mode_change.txt v(vdda) v(clk) v(mode) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
