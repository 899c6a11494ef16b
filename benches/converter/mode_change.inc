* Mode change body
* A deck sets start_fast (1 for a fast start), switch_cycles (cycles after the first sampling edge at which
* MODE and CLK change, at a point where both clocks are low) and after_cycles (cycles of the new clock
* that the run goes on after the change).
.include $ROOT/benches/converter/converter.inc
.param tslow = {1/2.4e6}
.param tfast = {1/57.6e6}
.param tclk = {start_fast ? tfast : tslow}
.param tafter = {start_fast ? tslow : tfast}
.param tswitch = {first_edge+switch_cycles*tclk}

* DC input a third of an LSB above the code centre near +0.3 of full scale
.param vd = {(665-511.5+1/3)*vref/512}
vinp_source vinp_source 0 pwl(0 0 {tramp} {vref/2+vd/2})
vinn_source vinn_source 0 pwl(0 0 {tramp} {vref/2-vd/2})

* Clock from a kit multiplexer, mode through a kit buffer
* The second clock starts low and rises half its period after the switch.
vbefore before_source 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2-tedge} {tclk})
vafter after_source 0 pulse(0 {vdd} {tswitch+tafter/2} {tedge} {tedge} {tafter/2-tedge} {tafter})
vselect select_source 0 pwl(0 0 {tswitch} 0 {tswitch+tedge} {vdd})
vmode mode_source 0 pwl(0 0 {tramp} {vdd*start_fast} {tswitch} {vdd*start_fast} {tswitch+tedge} {vdd*(1-start_fast)})
xselect select select_source vddd 0 sg13g2_buf_1
xclock clk before_source after_source select vddd 0 sg13g2_mux2_1
xmode mode mode_source vddd 0 sg13g2_buf_1

.save v(vdda) v(clk) v(mode) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(vinp_source) v(vinn_source)
.tran 0.2n {tswitch+after_cycles*tafter} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "mode change: transient across the change and six samples after it"
run
echo "mode change: writing the waveforms"
wrdata mode_change.txt v(vdda) v(clk) v(mode) v(done) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vinp_source) v(vinn_source)
.endc
.end
