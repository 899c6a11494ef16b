Comparator decision time and hold

* One case is a comparator with its own bias bank at fast bias, inputs held on
* DAC-sized capacitors at a common-mode offset cm from VCM and a differential diff.
.subckt comparator_case vdda latch_in chop_in params: cm=0 diff=0
vref_source ref_source 0 {vref}
rref ref_source vref 50
ibias ibias 0 {ibias}
vfast_in fast_in 0 {vdd}
xfast fast fast_in vdda 0 sg13g2_buf_1
vreset_in reset_in 0 {vdd}
xreset rst_n reset_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank

* Inputs track VCM through 1 Meg, so the 640 fF holds its charge over the run.
bsource_p source_p 0 v=v(vcm)+{cm}+{diff}/2
bsource_n source_n 0 v=v(vcm)+{cm}-{diff}/2
rsource_p source_p inp 1meg
rsource_n source_n inn 1meg
xhold_p inp 0 cap_cmim w=20u l=21.3u
xhold_n inn 0 cap_cmim w=20u l=21.3u

xlatch latch latch_in vdda 0 sg13g2_buf_1
xchop chop chop_in vdda 0 sg13g2_buf_1
xdut vdda 0 inp inn chop latch vbp outp outn comparator
xload_p outp_b outp vdda 0 sg13g2_inv_1
xload_n outn_b outn vdda 0 sg13g2_inv_1
.ends

vdda vdda 0 {vdd}

* Decisions at 2, 19.4 and 36.8 ns. CHOP is high for the first and third, so
* every decision flips the held outputs. CHOP moves just after LATCH falls,
* where the DAC steps in a conversion, and leaves the preamp the low phase.
vlatch latch_in 0 pulse(0 {vdd} 2n 100p 100p 8.6n 17.4n)
vchop chop_in 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 28.4n 0 28.5n {vdd})

xc1 vdda latch_in chop_in comparator_case cm=0.1 diff=1m
xc2 vdda latch_in chop_in comparator_case cm=0.1 diff=-1m
xc3 vdda latch_in chop_in comparator_case cm=-0.1 diff=1m
xc4 vdda latch_in chop_in comparator_case cm=-0.1 diff=-1m

* Start VCM where the divider holds it
* Without this the operating point at ss_cold needed gmin and source stepping, and in some netlists it
* fell back to the transient start with VCM at 0.12 V.
.nodeset v(xc1.vcm)={0.3*vref} v(xc2.vcm)={0.3*vref} v(xc3.vcm)={0.3*vref} v(xc4.vcm)={0.3*vref}

.csparam reference = {vref}
.save v(vdda) v(xc1.vcm) v(xc2.vcm) v(xc3.vcm) v(xc4.vcm)
.save v(xc1.latch) v(xc1.outp) v(xc1.outn)
.save v(xc2.latch) v(xc2.outp) v(xc2.outn)
.save v(xc3.latch) v(xc3.outp) v(xc3.outn)
.save v(xc4.latch) v(xc4.outp) v(xc4.outn)

.control
* Find the operating point first
* At ss_cold the transient's own operating point failed every stepping method with the equalizer in
* place and fell back to a transient start with VCM at 0.12 V. A separate op leaves a start from which
* the transient's operating point converges.
echo "comparator: operating point"
op
echo "comparator: transient of four cases"
tran 10p 54n

* VCM at the start, which sets the inputs' common mode
let vcm_error_pct = 0
foreach c 1 2 3 4
  let vcm_error_pct = max(vcm_error_pct, 100*abs(v(xc{$c}.vcm)[0]/(0.3*reference)-1))
end
echo "vcm_error_pct = $&vcm_error_pct"
let half = mean(v(vdda))/2
let worst = 0
let swing_least = 10
let failures = 0

foreach c 1 2 3 4
  echo "comparator: checking case $c"
  let s = ($c = 1) + ($c = 3) - ($c = 2) - ($c = 4)
  let high = (1+s)/2*v(xc{$c}.outp) + (1-s)/2*v(xc{$c}.outn)
  let low = (1-s)/2*v(xc{$c}.outp) + (1+s)/2*v(xc{$c}.outn)
  let direct_swing = high - low
  let cross_swing = low - high
  let latch = v(xc{$c}.latch)

  * Latch edges at the comparator pin
  let rise2 = -1
  let rise3 = -1
  let fall1 = -1
  let fall2 = -1
  let fall3 = -1
  meas tran rise2 when latch=$&half rise=2
  meas tran rise3 when latch=$&half rise=3
  meas tran fall1 when latch=$&half fall=1
  meas tran fall2 when latch=$&half fall=2
  meas tran fall3 when latch=$&half fall=3

  * Correct output rising after each measured edge
  let decide2 = -1
  let decide3 = -1
  meas tran decide2 when high=$&half rise=1 td=$&rise2
  meas tran decide3 when low=$&half rise=1 td=$&rise3

  * Least swing held through each low phase
  let hold1 = -10
  let hold2 = -10
  let hold3 = -10
  meas tran hold1 min cross_swing from=$&fall1 to=$&rise2
  meas tran hold2 min direct_swing from=$&fall2 to=$&rise3
  meas tran hold3 min cross_swing from=$&fall3 to=54n

  let edges_found = (rise2 gt 0) & (rise3 gt 0) & (fall1 gt 0) & (fall2 gt 0) & (fall3 gt 0)
  let decided = (decide2 gt 0) & (decide3 gt 0)
  let delay2 = decide2 - rise2
  let delay3 = decide3 - rise3
  let hold_least = min(min(hold1, hold2), hold3)
  if edges_found = 0
    echo "error: case $c lost a LATCH edge"
    let failures = failures + 1
  end
  if decided = 0
    echo "comparator: case $c never raised the correct output"
    let failures = failures + 1
  end
  if hold_least le 0
    echo "comparator: case $c held a wrong decision, least swing $&hold_least V"
    let failures = failures + 1
  end
  if max(delay2, delay3) gt worst
    let worst = max(delay2, delay3)
  end
  if hold_least lt swing_least
    let swing_least = hold_least
  end
  let delay2_ps = delay2*1e12
  let delay3_ps = delay3*1e12
  echo "comparator: case $c decisions in $&delay2_ps ps direct, $&delay3_ps ps crossed, least held swing $&hold_least V"
end

if vcm_error_pct gt 2
  echo "error: VCM starts $&vcm_error_pct % off its level"
  let failures = failures + 1
end
if failures gt 0
  * A wrong or missing decision is a measured miss, so it prints a failing figure rather than voiding the run
  echo "comparator: $&failures failed checks, so decision_ns is set to 1000"
  let decision_ns = 1000
  let held = 0
else
  let decision_ns = worst*1e9
  let held = swing_least ge 1.6*half
end
echo "decision_ns = $&decision_ns"
echo "held = $&held"
echo "hold_swing_v = $&swing_least"
.endc

.end
