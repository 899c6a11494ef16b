Comparator decision time against input

* Comparator with its own bias bank at fast bias, inputs held on DAC-sized capacitors about VCM
vdda vdda 0 {vdd}
vref_source ref_source 0 {vref}
rref ref_source vref 50
ibias ibias 0 {ibias}
vfast_in fast_in 0 {vdd}
xfast fast fast_in vdda 0 sg13g2_buf_1
vreset_in reset_in 0 {vdd}
xreset rst_n reset_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank

* Differential input
* The first decision takes vfirst and the second vtest, which replaces it while LATCH is low, as a DAC
* step does in a conversion.
vfirst first 0 0
vtest test 0 0
bdifference difference 0 v=v(first)+(v(test)-v(first))*min(max((time-11n)/0.2n,0),1)
bsource_p source_p 0 v=v(vcm)+v(difference)/2
bsource_n source_n 0 v=v(vcm)-v(difference)/2
rsource_p source_p inp 100
rsource_n source_n inn 100
xhold_p inp 0 cap_cmim w=20u l=21.3u
xhold_n inn 0 cap_cmim w=20u l=21.3u

* Clocks through kit buffers, decisions at 2 and 19.4 ns
vlatch latch_in 0 pulse(0 {vdd} 2n 100p 100p 8.6n 17.4n)
vchop chop_in 0 0
xlatch latch latch_in vdda 0 sg13g2_buf_1
xchop chop chop_in vdda 0 sg13g2_buf_1
xdut vdda 0 inp inn chop latch vbp outp outn comparator
xload_p outp_b outp vdda 0 sg13g2_inv_1
xload_n outn_b outn vdda 0 sg13g2_inv_1

.csparam supply = {vdd}
.save v(latch) v(outp) v(outn) v(vcm)

.control
set num_threads=1
setplot const
let failures = 0
let half = supply/2
let span = 0.012
* Resolve the threshold to 6 uV, well inside the smallest overdrive of 30 uV
* Each trial follows a decision 5 mV below it, as the delay runs do, because the preamp remembers the
* last decision by 0.1 to 0.3 mV at tt.
let steps = 12
let thresholds = vector(2)

let chop_level = 0
let phase = 0
while phase lt 1
  alter vchop dc = $&chop_level
  let low_end = -span
  let high_end = span
  * Outcomes at both ends of the search
  alter vfirst dc = 0
  alter vtest dc = $&low_end
  tran 50p 25n
  set last = $curplot
  setplot const
  let low_outcome = {$last}.v(outp)[length({$last}.time)-1] gt {$last}.v(outn)[length({$last}.time)-1]
  alter vtest dc = $&high_end
  tran 50p 25n
  set last = $curplot
  setplot const
  let high_outcome = {$last}.v(outp)[length({$last}.time)-1] gt {$last}.v(outn)[length({$last}.time)-1]
  let vcm_level = {$last}.v(vcm)[length({$last}.time)-1]
  if low_outcome = high_outcome
    echo "error: the comparator gives one outcome over +-12 mV with CHOP at $&chop_level V"
    let failures = failures + 1
  end
  * Bisection
  let count = 0
  while count lt steps
    let middle = (low_end + high_end)/2
    let first_value = middle - 5e-3
    alter vfirst dc = $&first_value
    alter vtest dc = $&middle
    tran 50p 25n
    set last = $curplot
    setplot const
    let outcome = {$last}.v(outp)[length({$last}.time)-1] gt {$last}.v(outn)[length({$last}.time)-1]
    if outcome = high_outcome
      let high_end = middle
    else
      let low_end = middle
    end
    let count = count + 1
  end
  let thresholds[phase] = (low_end + high_end)/2
  let threshold_mv = thresholds[phase]*1e3
  echo "comparator: threshold $&threshold_mv mV with CHOP at $&chop_level V"
  let chop_level = supply
  let phase = phase + 1
end

* Delay against overdrive above the direct threshold, from a decision the other way
alter vchop dc = 0
compose overdrives values 30e-6 0.1e-3 0.3e-3 1e-3 3e-3 10e-3 30e-3 100e-3
let delays = 0*overdrives
let index = 0
while index lt length(overdrives)
  let first_value = thresholds[0] - 5e-3
  let test_value = thresholds[0] + overdrives[index]
  alter vfirst dc = $&first_value
  alter vtest dc = $&test_value
  tran 50p 25n
  let edge = -1
  let crossing = -1
  meas tran edge when v(latch)=$&half rise=2
  meas tran crossing when v(outp)=$&half rise=1 td=$&edge
  set last = $curplot
  setplot const
  let edge = {$last}.edge
  let crossing = {$last}.crossing
  if (edge lt 0) | (crossing lt 0)
    echo "error: no decision at $&test_value V"
    let failures = failures + 1
  end
  let delays[index] = crossing - edge
  let overdrive_mv = overdrives[index]*1e3
  let delay_ps = delays[index]*1e12
  echo "decision: $&overdrive_mv mV $&delay_ps ps"
  let index = index + 1
end

if failures gt 0
  echo "error: $&failures failed checks, so no figure is printed"
else
  let delay_1mv_ns = delays[3]*1e9
  echo "delay_1mv_ns = $&delay_1mv_ns"
end
.endc

.end
