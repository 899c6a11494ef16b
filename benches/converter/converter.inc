* Converter with its supplies
.include $ROOT/design/cluvik_core.spice
.include $ROOT/design/cluvik.spice

.param tedge = 100p
.param tramp = 20n

* Reset release and the first sampling edge
* RST_N stays low for at least 200 ns after the reference has settled, which precharges VCM, and rises
* between clock edges. START passes two flops and the logic tracks for a cycle and a half, so the first
* SAMPLE_TOP edge comes four rising CLK edges after the release.
.param treset = {tramp + (floor(200n/tclk) + 2.5)*tclk}
.param first_edge = {(floor(treset/tclk) + 4)*tclk}

* Supplies and references
* Everything ramps up from zero under reset, where the operating point is trivial. Every latch and flop
* then starts from the all-zero state that the ramp leaves, and the logic's reset sets the flops.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vref_source vref_source 0 pwl(0 0 {tramp} {vref})
rref vref_source vref 50
vibias_sense ibias ibias_sink 0
ibias ibias_sink 0 pwl(0 0 {tramp} {ibias})

* Input source resistance
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* Reset and start through kit buffers
vrst rst_source 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})
vstart start_source 0 pwl(0 0 {tramp} {vdd})
xrst rst_n rst_source vddd 0 sg13g2_buf_1
xstart start start_source vddd 0 sg13g2_buf_1

* Converter
xdut vdda 0 vddd 0 vinp vinn vref ibias clk rst_n start mode done
+ d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cluvik
