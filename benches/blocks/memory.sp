Comparator memory after a large decision

* One case is the analog core's blocks and wire loads in fast mode, fed through 1 kohm a side. It samples
* a DC input residue_lsb from zero, decides on a trial code 256 LSB away, and then on code 512. With high=0
* the first trial is code 768, so the first decision is 256 LSB low, and with high=1 it is code 256.
* Both cases take their second decision on the same code, so the DAC's own errors cancel between them.
.param tclk = {1/57.6e6}
.param tedge = 100p
.param lsb = {vref/512}
.param tramp = 20n
.param ttrack = 30n
.param tsample = {ttrack+2*tclk}
.param tdecide1 = {tsample+tclk}
.param tdecide2 = {tsample+2*tclk}
.param tstop = {tsample+2.5*tclk+1n}

* Each trial code reaches the DAC lines this long after the falling CLK edge, as the logic's outputs do
* at the slow corner of the flow.
.param logic_delay = 1.5n
.param tfirst = {tsample+tclk/2+logic_delay}
.param tcode = {tdecide1+tclk/2+logic_delay}

.param residue_low = 0
.param residue_high = 0

.subckt memory_case vdda params: residue_lsb=0 high=0
vref_source ref_source 0 pwl(0 0 {tramp} {vref})
rref ref_source vref 50
ibias ibias 0 pwl(0 0 {tramp} {ibias})

* Input through the source resistance
.param vin = {residue_lsb*lsb}
vinp_source vinp_source 0 pwl(0 0 {tramp} {vref/2+vin/2})
vinn_source vinn_source 0 pwl(0 0 {tramp} {vref/2-vin/2})
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* Start VCM where the precharge leaves it at the end of reset
* A kit switch holds VCM at 0.3 VREF through the supply ramp and opens before tracking starts, which
* stands for the bias bank's own precharge and saves the 200 ns that it takes. The divider then holds VCM.
vcm_start vcm_start 0 pwl(0 0 {tramp} {0.3*vref})
vcm_switch vcm_switch 0 pwl(0 {vdd} {tramp+5n} {vdd} {tramp+5.1n} 0)
xcm_start vcm vcm_switch vcm_start 0 sg13_lv_nmos w=4u l=0.13u ng=2

* Controls through kit buffers, as the logic drives them
vreset_in reset_in 0 pwl(0 0 {tramp} {vdd})
vfast_in fast_in 0 pwl(0 0 {tramp} {vdd})
vchop_in chop_in 0 0
vsample_top_in sample_top_in 0 pwl(0 0 {ttrack} 0 {ttrack+tedge} {vdd} {tsample} {vdd} {tsample+tedge} 0)
vsample_in sample_in 0 pwl(0 0 {ttrack} 0 {ttrack+tedge} {vdd} {tsample+tclk/2} {vdd} {tsample+tclk/2+tedge} 0)
vlatch_in latch_in 0 pwl(0 0 {tdecide1} 0 {tdecide1+tedge} {vdd} {tdecide1+tclk/2} {vdd} {tdecide1+tclk/2+tedge} 0
+ {tdecide2} 0 {tdecide2+tedge} {vdd} {tdecide2+tclk/2} {vdd} {tdecide2+tclk/2+tedge} 0)
xreset reset_n reset_in vdda 0 sg13g2_buf_1
xfast fast fast_in vdda 0 sg13g2_buf_1
xchop chop chop_in vdda 0 sg13g2_buf_1
xsample_top sample_top sample_top_in vdda 0 sg13g2_buf_4
xsample sample sample_in vdda 0 sg13g2_buf_4
xlatch latch latch_in vdda 0 sg13g2_buf_4

* Trial code 512 while tracking, then 768 or 256, then 512
vp9_in p9_in 0 pwl(0 0 {tramp} {vdd} {tfirst} {vdd} {tfirst+tedge} {vdd*(1-high)} {tcode} {vdd*(1-high)}
+ {tcode+tedge} {vdd})
vn9_in n9_in 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd*high} {tcode} {vdd*high} {tcode+tedge} 0)
vp8_in p8_in 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tcode} {vdd} {tcode+tedge} 0)
vn8_in n8_in 0 pwl(0 0 {tramp} {vdd} {tfirst} {vdd} {tfirst+tedge} 0 {tcode} 0 {tcode+tedge} {vdd})
vlow_in low_in 0 0
vhigh_in high_in 0 pwl(0 0 {tramp} {vdd})
xp9 dp9 p9_in vdda 0 sg13g2_buf_1
xn9 dn9 n9_in vdda 0 sg13g2_buf_1
xp8 dp8 p8_in vdda 0 sg13g2_buf_1
xn8 dn8 n8_in vdda 0 sg13g2_buf_1
xlow low low_in vdda 0 sg13g2_buf_1
xhigh high high_in vdda 0 sg13g2_buf_1

* Core, as in the analog core
x_switch_p vdda 0 vinp busp gatep sample bootstrap_switch
x_switch_n vdda 0 vinn busn gaten sample bootstrap_switch
x_dac_p vdda 0 vref vcm 0 busp gatep topp xp sample_top sample
+ dp9 dp8 low low low low low low low low cdac
x_dac_n vdda 0 vref vcm vref busn gaten topn xn sample_top sample
+ dn9 dn8 high high high high high high high high cdac
x_comparator vdda 0 topp topn chop latch vbp outp outn comparator
x_bias vdda 0 vref ibias fast reset_n vbp vcm bias_bank
x_wire_topp topp 0 cparasitic c=30f
x_wire_topn topn 0 cparasitic c=30f
x_wire_busp busp 0 cparasitic c=50f
x_wire_busn busn 0 cparasitic c=50f
x_wire_gatep gatep 0 cparasitic c=20f
x_wire_gaten gaten 0 cparasitic c=20f
x_wire_xp xp 0 cparasitic c=10f
x_wire_xn xn 0 cparasitic c=10f
x_wire_vref vref 0 cparasitic c=200f
x_wire_vcm vcm 0 cparasitic c=50f
x_couple_gatep gatep topp cparasitic c=0.5f
x_couple_gaten gaten topn cparasitic c=0.5f
x_couple_busp busp topp cparasitic c=0.5f
x_couple_busn busn topn cparasitic c=0.5f
xload_p comp_p outp vdda 0 sg13g2_buf_1
xload_n comp_n outn vdda 0 sg13g2_buf_1
.ends

vdda vdda 0 pwl(0 0 {tramp} {vdd})
xlow vdda memory_case residue_lsb={residue_low} high=0
xhigh vdda memory_case residue_lsb={residue_high} high=1


.csparam supply = {vdd}
.csparam check1 = {tdecide2-0.5n}
.csparam first_edge = {tdecide1}
.csparam second_edge = {tdecide2}
.csparam check2 = {tstop-0.2n}
.csparam tstop = {tstop}

.save v(vdda) v(xlow.outp) v(xlow.outn) v(xhigh.outp) v(xhigh.outn)
+ v(xlow.topp) v(xlow.topn) v(xhigh.topp) v(xhigh.topn)

.control
let half = supply/2

* Bisect each case's threshold over the residue, in LSB at the pins
let low_below = -8
let low_above = 8
let high_below = -8
let high_above = 8
let failures = 0
let step = 0
while step lt 9
  let low_mid = (low_below+low_above)/2
  let high_mid = (high_below+high_above)/2
  alterparam residue_low = $&low_mid
  alterparam residue_high = $&high_mid
  reset
  echo "memory: step $&step, residues $&low_mid and $&high_mid LSB"
  tran 0.1n $&tstop

  * OUTP high means the input lies below the trial level
  let first_low = -1
  let first_high = -1
  let second_low = -1
  let second_high = -1
  meas tran first_low find v(xlow.outp) at=$&check1
  meas tran first_high find v(xhigh.outp) at=$&check1
  meas tran second_low find v(xlow.outp) at=$&check2
  meas tran second_high find v(xhigh.outp) at=$&check2
  let top_first_low = 0
  let top_first_high = 0
  let top_low = 0
  let top_high = 0
  foreach case low high
    let {$case}_p1 = 0
    let {$case}_n1 = 0
    let {$case}_p2 = 0
    let {$case}_n2 = 0
    meas tran {$case}_p1 find v(x{$case}.topp) at=$&first_edge
    meas tran {$case}_n1 find v(x{$case}.topn) at=$&first_edge
    meas tran {$case}_p2 find v(x{$case}.topp) at=$&second_edge
    meas tran {$case}_n2 find v(x{$case}.topn) at=$&second_edge
  end
  let top_first_low = low_p1-low_n1
  let top_first_high = high_p1-high_n1
  let top_low = low_p2-low_n2
  let top_high = high_p2-high_n2
  if (first_low lt half) | (first_high gt half)
    echo "memory: a first decision 256 LSB away went the wrong way"
    let failures = failures + 1
  end
  if second_low lt half
    let low_above = low_mid
  else
    let low_below = low_mid
  end
  if second_high lt half
    let high_above = high_mid
  else
    let high_below = high_mid
  end
  let step = step + 1
end

* The top plates at the second LATCH edge of the last step leave out the held charge's own history
let mv_per_lsb = (top_first_low-top_first_high)/512*1e3
let comparator_memory_lsb = (top_high-top_low)*1e3/2/mv_per_lsb

let threshold_low = (low_below+low_above)/2
let threshold_high = (high_below+high_above)/2
if failures gt 0
  echo "memory: $&failures first decisions failed, so memory_lsb is set to 1000"
  let memory_lsb = 1000
else
  let memory_lsb = (threshold_low-threshold_high)/2
end
echo "threshold_after_low_lsb = $&threshold_low"
echo "threshold_after_high_lsb = $&threshold_high"
echo "memory_lsb = $&memory_lsb"
echo "comparator_memory_lsb = $&comparator_memory_lsb"
echo "top_mv_per_lsb = $&mv_per_lsb"
.endc

.end
