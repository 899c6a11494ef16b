Switch off leakage

* Each case holds one set of off switches with 0.5 V across them, the pins at VCM - 0.25 V and
* VCM + 0.25 V. The pins are held by voltage sources with no series resistor, so the current
* of a source is the leakage into that pin. ngspice gives i(v) as the current that enters a
* source at its plus node, which is the held pin here, so the current the pin draws is -i(v).
* The figures are its magnitude in pA.

* Reference levels as the core sees them, slow mode
.subckt references vdda vref vbp vcm
vref_source ref_source 0 {vref}
rref ref_source vref 50
ibias ibias 0 {ibias}
vfast_in fast_in 0 0
xfast fast fast_in vdda 0 sg13g2_buf_1
vreset_in reset_in 0 {vdd}
xreset rst_n reset_in vdda 0 sg13g2_buf_1
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank
.ends

* Chopper with CHOP at chop (0 direct, 1 crossed), INP at VCM + swing and INN at VCM - swing.
* With one pair of switches on, the other pair is off between INP and INN in parallel, so the
* INP current is both off switches plus the junctions and gate tunnelling on the INP side. At
* ff_hot about half of it is the subthreshold leakage of the two off nmos stacks, and most of
* the rest is gate tunnelling of the preamp pair and of the on stack.
.subckt chopper_case vdda params: chop=0 swing=0.25
xreferences vdda vref vbp vcm references
vchop_in chop_in 0 {chop*vdd}
xchop chop chop_in vdda 0 sg13g2_buf_1
vlatch_in latch_in 0 0
xlatch latch latch_in vdda 0 sg13g2_buf_1
einp inp_level 0 vcm 0 1
vinp inp inp_level {swing}
einn inn_level 0 vcm 0 1
vinn inn inn_level {-swing}
xdut vdda 0 inp inn chop latch vbp outp outn comparator
xload_p outp_b outp vdda 0 sg13g2_inv_1
xload_n outn_b outn vdda 0 sg13g2_inv_1
.ends

* One DAC side with TOP at VCM + swing and its VCM pin at VCM - swing, reset off.
* TOP otherwise meets only capacitor plates, so the TOP current is the reset switch's leakage.
.subckt reset_case vdda params: swing=0.25
xreferences vdda vref vbp vcm references
etop top_level 0 vcm 0 1
vtop top top_level {swing}
ecm cm_level 0 vcm 0 1
vcm_pin cm_pin cm_level {-swing}
* BUS and GATE sit at VSSA, as in the hold.
vbus bus 0 0
vgate gate 0 0

* Control held at the first trial code
vlow low 0 0
vhigh high 0 {vdd}
xsample_top sample_top low vdda 0 sg13g2_buf_1
xsample sample low vdda 0 sg13g2_buf_1
xd9 d9 high vdda 0 sg13g2_buf_1
xd8 d8 low vdda 0 sg13g2_buf_1
xd7 d7 low vdda 0 sg13g2_buf_1
xd6 d6 low vdda 0 sg13g2_buf_1
xd5 d5 low vdda 0 sg13g2_buf_1
xd4 d4 high vdda 0 sg13g2_buf_1
xd3 d3 low vdda 0 sg13g2_buf_1
xd2 d2 low vdda 0 sg13g2_buf_1
xd1 d1 low vdda 0 sg13g2_buf_1
xd0 d0 low vdda 0 sg13g2_buf_1
xdut vdda 0 vref cm_pin 0 bus gate top x sample_top sample d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cdac
.ends

vdda vdda 0 {vdd}

xdirect_up vdda chopper_case chop=0 swing=0.25
xdirect_down vdda chopper_case chop=0 swing=-0.25
xcrossed_up vdda chopper_case chop=1 swing=0.25
xcrossed_down vdda chopper_case chop=1 swing=-0.25
xreset_up vdda reset_case swing=0.25
xreset_down vdda reset_case swing=-0.25

* The operating point leaves the held decision metastable unless it starts decided.
.ic v(xdirect_up.outp)=0 v(xdirect_up.outn)=1.2 v(xdirect_down.outp)=0 v(xdirect_down.outn)=1.2
.ic v(xcrossed_up.outp)=0 v(xcrossed_up.outn)=1.2 v(xcrossed_down.outp)=0 v(xcrossed_down.outn)=1.2

* X floats on capacitors and off switches, and the ss_cold operating point fails unless X
* starts at XREF, where the reset leaves it.
.ic v(xreset_up.x)=0 v(xreset_down.x)=0

* Shunt every node with 0.1 fF
* At ss with 1.08 V, 0 C and best-case passives the transient stopped at 12 ps with a timestep too
* small at VREF. Note that the reset pair's leakage at ff_hot then moved by up to 10%, and either
* figure held over a 2 us run, so some floating node in that case settles where the start leaves it.
.option cshunt=1e-16

* Start each VCM where its divider holds it, without which the ss crossing with best-case passives found no
* operating point at a bus well diode
.nodeset v(xdirect_up.vcm)={0.3*vref} v(xdirect_down.vcm)={0.3*vref} v(xcrossed_up.vcm)={0.3*vref}
.nodeset v(xcrossed_down.vcm)={0.3*vref} v(xreset_up.vcm)={0.3*vref} v(xreset_down.vcm)={0.3*vref}

.save v(vdda) v(xdirect_up.vref) v(xdirect_up.vcm) v(xdirect_up.outp) v(xdirect_up.outn) v(xdirect_up.chop) v(xcrossed_up.chop) v(xreset_up.sample_top)
.save i(v.xdirect_up.vinp) i(v.xdirect_down.vinp) i(v.xcrossed_up.vinp) i(v.xcrossed_down.vinp)
.save i(v.xreset_up.vtop) i(v.xreset_down.vtop)

.control
set num_threads=1
* Tighten reltol for these pA currents. At 1e-4 the reset current comes out 18 pA off at tt,
* and 1e-5 and 1e-6 agree within 0.05 pA.
option reltol=1e-6

echo "switches: transient of six cases"
tran 1n 200n
let failures = 0

* Whole transient
let reached = time[length(time)-1]
if reached lt 199.9e-9
  echo "error: the transient stopped at $&reached s"
  let failures = failures + 1
end

* Control levels, and a settled VCM, which a failed operating point would leave ramping
let vcm_start = 0
let vcm_end = 0
let vref_level = 0
let chop_direct = 0
let chop_crossed = 0
let sample_top = 0
let decision = 0
meas tran vcm_start find v(xdirect_up.vcm) at=100n
meas tran vcm_end find v(xdirect_up.vcm) at=200n
meas tran vref_level avg v(xdirect_up.vref) from=100n to=200n
meas tran chop_direct max v(xdirect_up.chop) from=100n to=200n
meas tran chop_crossed min v(xcrossed_up.chop) from=100n to=200n
meas tran sample_top max v(xreset_up.sample_top) from=100n to=200n
let held_swing = v(xdirect_up.outn)-v(xdirect_up.outp)
meas tran decision min held_swing from=100n to=200n
let vdd_level = mean(v(vdda))
let vcm_ratio = vcm_end/vref_level
let levels_held = (vcm_ratio gt 0.2) & (vcm_ratio lt 0.45) & (abs(vcm_end-vcm_start) lt 1e-4)
let levels_held = levels_held & (chop_direct lt 0.1*vdd_level) & (chop_crossed gt 0.9*vdd_level)
let levels_held = levels_held & (sample_top lt 0.1*vdd_level) & (decision gt 0.8*vdd_level)
if levels_held = 0
  echo "error: a level is wrong, VCM $&vcm_start V to $&vcm_end V, CHOP $&chop_direct V and $&chop_crossed V, SAMPLE_TOP $&sample_top V, OUTN-OUTP $&decision V"
  let failures = failures + 1
end
echo "switches: VCM at $&vcm_end V, $&vcm_ratio of VREF"

* Chopper, current out of the INP source
let chopper_worst = 0
foreach case direct_up direct_down crossed_up crossed_down
  let current = 1
  let early = 1
  let late = 1
  meas tran current avg i(v.x{$case}.vinp) from=100n to=200n
  meas tran early avg i(v.x{$case}.vinp) from=100n to=150n
  meas tran late avg i(v.x{$case}.vinp) from=150n to=200n
  let measured = (current ne 1) & (early ne 1) & (late ne 1) & (reached ge 199.9e-9)

  * A drift of 0.5 pA, 2.5% of the 20 pA aim, still counts as settled, because a sub-picoamp leak
  * at sf drifts by a larger share than 2% over the window.
  let steady = abs(late-early) lt (0.02*abs(current) + 0.5e-12)
  if measured = 0
    echo "error: no INP current for $case"
    let failures = failures + 1
  end
  if measured & (steady = 0)
    echo "error: INP current for $case still moving, $&early A then $&late A"
    let failures = failures + 1
  end
  if measured & steady
    let leak = abs(current)*1e12
    let drawn = -current*1e12
    echo "switches: $case draws $&drawn pA from INP"
    echo "chopper_leak_{$case}_pa = $&leak"
    if leak gt chopper_worst
      let chopper_worst = leak
    end
  end
end

* Top-plate reset, current out of the TOP source
let reset_worst = 0
foreach case up down
  let current = 1
  let early = 1
  let late = 1
  meas tran current avg i(v.xreset_{$case}.vtop) from=100n to=200n
  meas tran early avg i(v.xreset_{$case}.vtop) from=100n to=150n
  meas tran late avg i(v.xreset_{$case}.vtop) from=150n to=200n
  let measured = (current ne 1) & (early ne 1) & (late ne 1) & (reached ge 199.9e-9)
  let steady = abs(late-early) lt (0.02*abs(current) + 0.5e-12)
  if measured = 0
    echo "error: no TOP current for reset $case"
    let failures = failures + 1
  end
  if measured & (steady = 0)
    echo "error: TOP current for reset $case still moving, $&early A then $&late A"
    let failures = failures + 1
  end
  if measured & steady
    let leak = abs(current)*1e12
    let drawn = -current*1e12
    echo "switches: reset $case draws $&drawn pA from TOP"
    echo "reset_leak_{$case}_pa = $&leak"
    if leak gt reset_worst
      let reset_worst = leak
    end
  end
end

* Worst cases, withheld after any failure
if failures gt 0
  echo "error: $&failures failed checks, so no worst-case figure is printed"
else
  echo "vcm_v = $&vcm_end"
  echo "chopper_leak_pa = $&chopper_worst"
  echo "reset_leak_pa = $&reset_worst"
end
.endc

.end
