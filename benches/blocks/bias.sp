Bias bank from power-up

.param tramp = 100n
.param treset = 200n
.param tedge = 100p
.param tslow = 1.5u
.param tfast = 3u
.param tstop = 4.5u

* Supplies and the bench current ramp from zero, so the transient starts from an all-zero
* operating point and no node gets an initial condition.
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vref_source ref_source 0 pwl(0 0 {tramp} {vref})
rref ref_source vref 50
ibias ibias 0 pwl(0 0 {tramp} {ibias})

* RST_N stays low for treset after the supplies are up. FAST resets to 1, goes to slow
* at tslow and back to fast at tfast.
vreset_in reset_in 0 pwl(0 0 {tramp+treset} 0 {tramp+treset+tedge} {vdd})
xreset rst_n reset_in vdda 0 sg13g2_buf_1
vfast_in fast_in 0 pwl(0 0 {tramp} {vdd} {tslow} {vdd} {tslow+tedge} 0 {tfast} 0 {tfast+tedge} {vdd})
xfast fast fast_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank

* Loads, the comparator's tail on VBP and the core's wire estimate on VCM. The comparator's
* inputs hang on the top plates in the core, so here they sit on a source of their own.
vchop chop 0 0
vlatch latch 0 0
vinputs inputs 0 {0.3*vref}
xcomparator vdda 0 inputs inputs chop latch vbp outp outn comparator
xwire_vcm vcm 0 cparasitic c=50f

* Settled copies on steady supplies give the final levels in each mode
vdda_steady vdda_steady 0 {vdd}
vref_steady vref_steady 0 {vref}
vhigh high 0 {vdd}
vlow low 0 0
ibias_fast ibias_fast 0 {ibias}
ibias_slow ibias_slow 0 {ibias}
xsteady_fast vdda_steady 0 vref_steady ibias_fast high high vbp_fast vcm_steady bias_bank
xsteady_slow vdda_steady 0 vref_steady ibias_slow low high vbp_slow vcm_steady_slow bias_bank

.save v(vcm) v(vbp) v(rst_n) v(fast) v(vcm_steady) v(vbp_fast) v(vbp_slow) v(vref)

.control
set num_threads=1
echo "bias: transient from power-up"
tran 1n 4.5u 0 1n

* VCM at the end of the reset. The times here must follow the .param lines at the top.
let release = 300e-9
let at_release = 0
meas tran at_release find v(vcm) at=$&release

* Sample on a 1 ns grid
set transient = $curplot
linearize v(vcm) v(vbp) v(vcm_steady) v(vbp_fast) v(vbp_slow)
let at_release = {$transient}.at_release
let failures = 0
let tramp = 100e-9
let release = tramp + 200e-9
let tslow = 1.5e-6
let tfast = 3e-6
let tstop = 4.5e-6

* Final levels
let vcm_final = v(vcm_steady)[length(time)-1]
let vbp_fast_final = v(vbp_fast)[length(time)-1]
let vbp_slow_final = v(vbp_slow)[length(time)-1]
let vcm_tolerance = 0.01*vcm_final
* VBP's band is 1% of the step between the two modes, which keeps the tail current within
* about 4%. A band of 1% of VBP itself would allow a 25% error.
let vbp_tolerance = 0.01*abs(vbp_slow_final - vbp_fast_final)
echo "bias: final VCM $&vcm_final V, VBP $&vbp_fast_final V fast and $&vbp_slow_final V slow"
if (vcm_final lt 0.25) | (vcm_final gt 0.35) | (vbp_tolerance lt 1e-4)
  echo "error: final levels out of range"
  let failures = failures + 1
end

let grid = time
let vcm_error = abs(v(vcm) - vcm_final)
let vbp_error_fast = abs(v(vbp) - vbp_fast_final)
let vbp_error_slow = abs(v(vbp) - vbp_slow_final)

* Last time outside the band in each window, and whether each window ends settled
let vcm_last = 0
let vbp_last = 0
let slow_last = tslow
let fast_last = tfast
let k = 0
while k lt length(grid)
  let t = grid[k]
  if vcm_error[k] gt vcm_tolerance
    let vcm_last = t
  end
  if (t lt tslow) & (vbp_error_fast[k] gt vbp_tolerance)
    let vbp_last = t
  end
  if (t ge tslow) & (t lt tfast) & (vbp_error_slow[k] gt vbp_tolerance)
    let slow_last = t
  end
  if (t ge tfast) & (vbp_error_fast[k] gt vbp_tolerance)
    let fast_last = t
  end
  let k = k + 1
end
let end_margin = 100e-9
if vcm_last gt tstop - end_margin
  echo "error: VCM had not settled at the end of the run"
  let failures = failures + 1
end
if (vbp_last gt tslow - end_margin) | (slow_last gt tfast - end_margin) | (fast_last gt tstop - end_margin)
  echo "error: VBP had not settled at the end of a mode"
  let failures = failures + 1
end

let release_error_pct = 100*(at_release - vcm_final)/vcm_final
echo "bias: RST_N rises at $&release s, VCM there $&at_release V, $&release_error_pct % from final"

if failures gt 0
  echo "error: $&failures failed checks, so no settling figure is printed"
else
  let reset_ns = (release - tramp)*1e9
  let vcm_settle_ns = vcm_last*1e9
  let vbp_settle_ns = vbp_last*1e9
  let vbp_to_slow_ns = (slow_last - tslow)*1e9
  let vbp_to_fast_ns = (fast_last - tfast)*1e9
  echo "bias: times from the start of the supply ramp, which takes 100 ns"
  echo "reset_ns = $&reset_ns"
  echo "vcm_release_error_pct = $&release_error_pct"
  echo "vcm_settle_ns = $&vcm_settle_ns"
  echo "vbp_settle_ns = $&vbp_settle_ns"
  echo "vbp_to_slow_ns = $&vbp_to_slow_ns"
  echo "vbp_to_fast_ns = $&vbp_to_fast_ns"
end
.endc

.end
