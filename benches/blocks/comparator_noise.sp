Comparator noise per decision

* ngspice has no periodic noise analysis, so each figure is an estimate from .noise of the
* comparator held at its balance point with the chopper's direct switches on. The preamp
* part is the preamp output noise integrated from 1 kHz to 100 GHz divided by its DC gain
* from the top plates, which is the noise the StrongARM samples when LATCH rises. The
* latch part is the StrongARM's own noise current at the start of its integration phase,
* referred to the preamp output and integrated over a window of tint. The two add as
* powers, and the attenuation from the input pins to the top plates refers the sum to the
* pins.

* Reference levels for one mode
.subckt references vdda vref vbp vcm params: fast=1
vref_source ref_source 0 {vref}
rref ref_source vref 50
ibias ibias 0 {ibias}
vfast_in fast_in 0 {fast*vdd}
xfast fast fast_in vdda 0 sg13g2_buf_1
vreset_in reset_in 0 {vdd}
xreset rst_n reset_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank
.ends

* One DAC side tracking with TOP open, as it is just after SAMPLE_TOP falls. BUS carries
* the AC input in one copy, and TOP takes an AC current in the other. TOP has the core's
* estimated wire load, and 10 G to VCM stands in for the open reset switch at DC.
.subckt dac_side vdda vref vcm params: bus_ac=0 top_ac=0
vbus bus 0 dc {vref/2} ac {bus_ac}
* GATE rides VDDA above BUS, as the bootstrapped switch holds it
vgate gate bus {vdd}
itop 0 top dc 0 ac {top_ac}
rtop top vcm 10g
xwire top 0 cparasitic c=30f
vlow low 0 0
vhigh high 0 {vdd}
xsample_top sample_top low vdda 0 sg13g2_buf_1
xsample sample high vdda 0 sg13g2_buf_1
xdut vdda 0 vref vcm 0 bus gate top x sample_top sample high low low low low high low low low low cdac
.ends

* Comparator input capacitance, driven by a differential AC current
.subckt comparator_input vdda vbp vcm
iinp 0 inp dc 0 ac 1
iinn 0 inn dc 0 ac -1
rinp inp vcm 10g
rinn inn vcm 10g
vchop chop 0 0
vlatch latch 0 0
xdut vdda 0 inp inn chop latch vbp outp outn comparator
rpull outp 0 1k
.ends

* Comparator on the top-plate capacitance, which ctop_p and ctop_n take from the DAC
* measurement before the noise runs. They are ideal so that the DAC's own switches add no
* noise here. The probes carry the differential AC input. With latch=1 the StrongARM is
* held at the start of its integration phase by clamps at VSSA on its internal and
* decision nodes. Those clamps are noiseless sources, and transresistances read the
* branch currents.
.subckt comparator_held vdda vbp vcm params: latch=0
ctop_p top_p 0 1p
ctop_n top_n 0 1p
rtop_p top_p vcm 10g
rtop_n top_n vcm 10g
vprobe_p inp top_p dc 0 ac 0.5
vprobe_n inn top_n dc 0 ac -0.5
vchop chop 0 0
vlatch latch 0 {latch*vdd}
xdut vdda 0 inp inn chop latch vbp outp outn comparator
* Hold the output latch decided, so that its crowbar current stays out of the operating point
rpull outp 0 1k
.ends

.subckt latch_clamps internal_p internal_n decision_p decision_n
vinternal_p internal_p 0 0
vinternal_n internal_n 0 0
vdecision_p decision_p 0 0
vdecision_n decision_n 0 0
hsense_p sense_p 0 vinternal_p 1
hsense_n sense_n 0 vinternal_n 1
.ends

* Poly resistor check, its noise current read through a noiseless transresistance
vcheck check_top 0 dc 0.01 ac 1
xcheck check_top check_bottom 0 rppd w=0.5u l=10u m=1 b=0
vcheck_sense check_bottom 0 0
hcheck check_sense 0 vcheck_sense 1

vdda vdda 0 {vdd}

xref_fast vdda vref_fast vbp_fast vcm_fast references fast=1
xref_slow vdda vref_slow vbp_slow vcm_slow references fast=0

xdac_transfer vdda vref_fast vcm_fast dac_side bus_ac=1
xdac_impedance vdda vref_fast vcm_fast dac_side top_ac=1

xinput_fast vdda vbp_fast vcm_fast comparator_input
xinput_slow vdda vbp_slow vcm_slow comparator_input

xnoise_fast vdda vbp_fast vcm_fast comparator_held latch=0
xnoise_slow vdda vbp_slow vcm_slow comparator_held latch=0
xlatch_fast vdda vbp_fast vcm_fast comparator_held latch=1
xlatch_slow vdda vbp_slow vcm_slow comparator_held latch=1
xclamp_fast xlatch_fast.xdut.latch_int_p xlatch_fast.xdut.latch_int_n xlatch_fast.xdut.decision_p xlatch_fast.xdut.decision_n latch_clamps
xclamp_slow xlatch_slow.xdut.latch_int_p xlatch_slow.xdut.latch_int_n xlatch_slow.xdut.decision_p xlatch_slow.xdut.decision_n latch_clamps

* Start the equalizer's delay chain where LATCH leaves it
* Without these the operating point failed every stepping method, and its transient fallback ran for
* over ten minutes.
.nodeset v(xinput_fast.xdut.equalize)=0 v(xinput_fast.xdut.equalize_d1)=0 v(xinput_fast.xdut.latch_b_late)={vdd}
.nodeset v(xinput_slow.xdut.equalize)=0 v(xinput_slow.xdut.equalize_d1)=0 v(xinput_slow.xdut.latch_b_late)={vdd}
.nodeset v(xnoise_fast.xdut.equalize)=0 v(xnoise_fast.xdut.equalize_d1)=0 v(xnoise_fast.xdut.latch_b_late)={vdd}
.nodeset v(xnoise_slow.xdut.equalize)=0 v(xnoise_slow.xdut.equalize_d1)=0 v(xnoise_slow.xdut.latch_b_late)={vdd}
.nodeset v(xlatch_fast.xdut.equalize)=0 v(xlatch_fast.xdut.equalize_d1)={vdd} v(xlatch_fast.xdut.latch_b_late)=0
.nodeset v(xlatch_slow.xdut.equalize)=0 v(xlatch_slow.xdut.equalize_d1)={vdd} v(xlatch_slow.xdut.latch_b_late)=0

* KLU gives wrong .noise results, so this deck uses the sparse solver.
.option sparse

.control
set num_threads=1
setplot const
let failures = 0
let fprobe = 1e6
let fwhite = 100e6

* The StrongARM decides in about 0.35 ns at tt, of which its integration is a part, so a
* window of 100 ps overstates the latch part rather than hiding it.
let tint = 100e-12

* Results stay at zero when a step does not run, which the checks below catch
let rppd_noise_ratio = 0
let dac_transfer = 0
let dac_capacitance = 0
let input_fast = 0
let input_slow = 0
let dc_gain_fast = 0
let dc_gain_slow = 0
let latch_transconductance_fast = 0
let latch_transconductance_slow = 0
let preamp_out_fast = 0
let preamp_out_slow = 0
let latch_own_fast = 0
let latch_own_slow = 0

* Poly resistor noise against 4kT/R, with T at 27 C
echo "comparator_noise: .noise of an rppd resistor"
op
set last = $curplot
setplot const
let check_resistance = 0.01/abs({$last}.i(vcheck_sense))
noise v(check_sense) vcheck dec 10 1meg 10meg
setplot previous
set spectrum = $curplot
setplot const
let rppd_noise_ratio = {$spectrum}.onoise_spectrum[0]^2/(4*boltz*300.15/check_resistance)
echo "comparator_noise: rppd of $&check_resistance ohm makes $&rppd_noise_ratio of its thermal noise"
if (rppd_noise_ratio lt 0.7) | (rppd_noise_ratio gt 1.5)
  echo "error: the rppd model does not make its thermal noise"
  let failures = failures + 1
end

* Capacitance of the DAC side and of the comparator input
echo "comparator_noise: AC of the DAC side and the comparator inputs at 1 MHz"
ac lin 1 $&fprobe $&fprobe
set last = $curplot
setplot const
let omega = 2*pi*fprobe
let dac_transfer = mag({$last}.v(xdac_transfer.top))
let dac_capacitance = 1/(omega*mag({$last}.v(xdac_impedance.top)))
let sampled_capacitance = dac_transfer*dac_capacitance
let input_fast = 2/(omega*mag({$last}.v(xinput_fast.inp)-{$last}.v(xinput_fast.inn)))
let input_slow = 2/(omega*mag({$last}.v(xinput_slow.inp)-{$last}.v(xinput_slow.inn)))
let attenuation_fast = sampled_capacitance/(dac_capacitance+input_fast)
let attenuation_slow = sampled_capacitance/(dac_capacitance+input_slow)
let sane = (dac_capacitance gt 0.5e-12) & (dac_capacitance lt 2e-12) & (input_fast gt 1e-15) & (input_fast lt 0.5e-12)
let sane = sane & (input_slow gt 1e-15) & (input_slow lt 0.5e-12) & (dac_transfer gt 0.3) & (dac_transfer lt 1)
if sane = 0
  echo "error: capacitances out of range, DAC $&dac_capacitance F, transfer $&dac_transfer, inputs $&input_fast F and $&input_slow F"
  let failures = failures + 1
end
let dac_ff = dac_capacitance*1e15
let sampled_ff = sampled_capacitance*1e15
let input_fast_ff = input_fast*1e15
let input_slow_ff = input_slow*1e15
echo "comparator_noise: DAC side $&dac_ff fF on TOP, $&sampled_ff fF sampled, comparator input $&input_fast_ff fF fast and $&input_slow_ff fF slow"

* Load the top plates with the DAC side
alter c.xnoise_fast.ctop_p = $&dac_capacitance
alter c.xnoise_fast.ctop_n = $&dac_capacitance
alter c.xnoise_slow.ctop_p = $&dac_capacitance
alter c.xnoise_slow.ctop_n = $&dac_capacitance
alter c.xlatch_fast.ctop_p = $&dac_capacitance
alter c.xlatch_fast.ctop_n = $&dac_capacitance
alter c.xlatch_slow.ctop_p = $&dac_capacitance
alter c.xlatch_slow.ctop_n = $&dac_capacitance

* Gains from the top plates
echo "comparator_noise: AC gains"
ac dec 20 1k 100g
set last = $curplot
setplot const
let frequencies = real({$last}.frequency)
let gain_fast = mag({$last}.v(xnoise_fast.xdut.pre_p)-{$last}.v(xnoise_fast.xdut.pre_n))
let gain_slow = mag({$last}.v(xnoise_slow.xdut.pre_p)-{$last}.v(xnoise_slow.xdut.pre_n))
let latch_gain_fast = mag({$last}.v(xclamp_fast.sense_p)-{$last}.v(xclamp_fast.sense_n))
let latch_gain_slow = mag({$last}.v(xclamp_slow.sense_p)-{$last}.v(xclamp_slow.sense_n))
let white = 0
let k = 0
while k lt length(frequencies)
  if frequencies[k] le fwhite*1.001
    let white = k
  end
  let k = k + 1
end
let dc_gain_fast = gain_fast[0]
let dc_gain_slow = gain_slow[0]
let latch_transconductance_fast = latch_gain_fast[white]/gain_fast[white]
let latch_transconductance_slow = latch_gain_slow[white]/gain_slow[white]
let white_hz = frequencies[white]
echo "comparator_noise: preamp gain $&dc_gain_fast fast and $&dc_gain_slow slow, latch $&latch_transconductance_fast S and $&latch_transconductance_slow S at $&white_hz Hz"

* Preamp part
echo "comparator_noise: .noise of the preamp, fast"
noise v(xnoise_fast.xdut.pre_p,xnoise_fast.xdut.pre_n) v.xnoise_fast.vprobe_p dec 20 1k 100g
set total = $curplot
setplot previous
set spectrum = $curplot
setplot const
let preamp_out_fast = {$total}.onoise_total
let preamp_density_fast = {$spectrum}.onoise_spectrum[white]
echo "comparator_noise: .noise of the preamp, slow"
noise v(xnoise_slow.xdut.pre_p,xnoise_slow.xdut.pre_n) v.xnoise_slow.vprobe_p dec 20 1k 100g
set total = $curplot
setplot previous
set spectrum = $curplot
setplot const
let preamp_out_slow = {$total}.onoise_total
let preamp_density_slow = {$spectrum}.onoise_spectrum[white]

* Latch part, less the preamp noise that the clamps also carry
echo "comparator_noise: .noise of the latch, fast"
noise v(xclamp_fast.sense_p,xclamp_fast.sense_n) v.xlatch_fast.vprobe_p dec 20 1k 100g
setplot previous
set spectrum = $curplot
setplot const
let latch_density_fast = {$spectrum}.onoise_spectrum[white]
echo "comparator_noise: .noise of the latch, slow"
noise v(xclamp_slow.sense_p,xclamp_slow.sense_n) v.xlatch_slow.vprobe_p dec 20 1k 100g
setplot previous
set spectrum = $curplot
setplot const
let latch_density_slow = {$spectrum}.onoise_spectrum[white]
let latch_own_fast = latch_density_fast^2 - (latch_transconductance_fast*preamp_density_fast)^2
let latch_own_slow = latch_density_slow^2 - (latch_transconductance_slow*preamp_density_slow)^2

let ran = (preamp_out_fast gt 0) & (preamp_out_slow gt 0) & (latch_own_fast gt 0) & (latch_own_slow gt 0)
let ran = ran & (dc_gain_fast gt 1) & (dc_gain_slow gt 1) & (latch_transconductance_fast gt 0) & (latch_transconductance_slow gt 0)
if ran = 0
  echo "error: a noise or gain figure is missing or not positive"
  let failures = failures + 1
end

* Per decision, at the top plates and at the pins
let preamp_top_fast = preamp_out_fast/dc_gain_fast
let preamp_top_slow = preamp_out_slow/dc_gain_slow
let latch_top_fast = sqrt(abs(latch_own_fast)/(2*tint))/latch_transconductance_fast/dc_gain_fast
let latch_top_slow = sqrt(abs(latch_own_slow)/(2*tint))/latch_transconductance_slow/dc_gain_slow
let top_fast = sqrt(preamp_top_fast^2 + latch_top_fast^2)
let top_slow = sqrt(preamp_top_slow^2 + latch_top_slow^2)
let preamp_top_fast_mv = preamp_top_fast*1e3
let preamp_top_slow_mv = preamp_top_slow*1e3
let latch_top_fast_mv = latch_top_fast*1e3
let latch_top_slow_mv = latch_top_slow*1e3
echo "comparator_noise: fast, preamp $&preamp_top_fast_mv mV and latch $&latch_top_fast_mv mV rms at the top plates"
echo "comparator_noise: slow, preamp $&preamp_top_slow_mv mV and latch $&latch_top_slow_mv mV rms at the top plates"

if failures gt 0
  echo "error: $&failures failed checks, so no noise figure is printed"
else
  echo "comparator_noise: every figure below is an estimate from .noise at one operating point"
  let noise_fast_top_mv = top_fast*1e3
  let noise_slow_top_mv = top_slow*1e3
  let noise_fast_mv = noise_fast_top_mv/attenuation_fast
  let noise_slow_mv = noise_slow_top_mv/attenuation_slow
  echo "input_fast_ff = $&input_fast_ff"
  echo "input_slow_ff = $&input_slow_ff"
  echo "attenuation_fast = $&attenuation_fast"
  echo "attenuation_slow = $&attenuation_slow"
  echo "noise_fast_top_mv = $&noise_fast_top_mv"
  echo "noise_slow_top_mv = $&noise_slow_top_mv"
  echo "noise_fast_mv = $&noise_fast_mv"
  echo "noise_slow_mv = $&noise_slow_mv"
end
.endc

.end
