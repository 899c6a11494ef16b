Input path for the model

* Supplies, reference and bias current
* Everything ramps up from zero, because the isolated wells' junction models stop the operating
* point at full supply.
vdda vdda 0 pwl(0 0 10n {vdd})
vddd vddd 0 pwl(0 0 10n {vdd})
vref_source ref_source 0 pwl(0 0 10n {vref})
rref ref_source vref 50
ibias ibias 0 pwl(0 0 10n {ibias})
vfast fast_in 0 pwl(0 0 10n {vdd})
xfast fast fast_in vddd 0 sg13g2_buf_1

* Bias bank for VCM
* VCM starts where the precharge leaves it at the end of reset.
vreset rst_n 0 {vdd}
xbias vdda 0 vref ibias fast rst_n vbp vcm bias_bank
.ic v(vcm)={0.3*vref}

* Sample clocks, fast-mode tracking in windows of 120 ns
vsample_top sample_top_in 0 pulse(0 {vdd} 20n 100p 100p 34.6n 120n)
vsample sample_in 0 pulse(0 {vdd} 20n 100p 100p 43.3n 120n)
xsample_top sample_top sample_top_in vddd 0 sg13g2_buf_4
xsample sample sample_in vddd 0 sg13g2_buf_4

* Source through 1 kohm
* Window 0 warms up at 0.5 V. Window 1 ramps at 2.5 mV/ns and passes 0.5 V as SAMPLE_TOP falls.
* Windows 2 to 6 hold 0, 0.25, 0.5, 0.75 and 1.0 V, each with a 40 mV step from 15 to 25 ns into
* tracking, away from the rails.
vsource source 0 pwl(0n 0.5
+ 130n 0.5 140n 0.41325 187.7n 0.5325 200n 0.5325 210n 0
+ 275n 0 275.05n 0.04 285n 0.04 285.05n 0
+ 310n 0 320n 0.25 395n 0.25 395.05n 0.29 405n 0.29 405.05n 0.25
+ 430n 0.25 440n 0.5 515n 0.5 515.05n 0.54 525n 0.54 525.05n 0.5
+ 550n 0.5 560n 0.75 635n 0.75 635.05n 0.71 645n 0.71 645.05n 0.75
+ 670n 0.75 680n 1 755n 1 755.05n 0.96 765n 0.96 765.05n 1)
rsource source vin 1k

* First trial code on the lines
vhigh high 0 {vdd}
vlow low 0 0
xcode9 d9 high vddd 0 sg13g2_buf_1
xcode_low d_low low vddd 0 sg13g2_buf_1

* Input path, P side, with the core's wire loads
xswitch vdda 0 vin bus gate sample bootstrap_switch
xdac vdda 0 vref vcm 0 bus gate top x sample_top sample d9 d_low d_low d_low d_low d_low d_low d_low d_low d_low cdac
xwire_bus bus 0 cparasitic c=50f
xwire_gate gate 0 cparasitic c=20f
xwire_top top 0 cparasitic c=30f
xwire_x x 0 cparasitic c=10f
xwire_vref vref 0 cparasitic c=200f
xwire_vcm vcm 0 cparasitic c=50f
xcouple_gate gate top cparasitic c=0.5f
xcouple_bus bus top cparasitic c=0.5f

* Comparator as the TOP load
vchop chop 0 0
vlatch latch 0 0
xcomparator vdda 0 top vcm chop latch vbp outp outn comparator

.save v(vdda) v(source) v(vin) v(bus) v(sample_top) v(xdac.bottom9)
.save @n.xswitch.xmswitch1.nsg13_lv_nmos[ids] @n.xswitch.xmswitch2.nsg13_lv_nmos[ids] @n.xdac.xmbus9.nsg13_lv_nmos[ids]

.control
set num_threads=1
* reltol 1e-4 resolves R_on to about 1% here, enough for the model.
option reltol=1e-4
* The run stops in the last window's tracking, 4.8 ns after its last R_on probe.
echo "input_path: transient over 7 tracking windows"
tran 0.1n 770n
let failures = 0
let half = v(vdda)[length(time) - 1] / 2
let last_time = time[length(time) - 1]
if last_time < 769e-9
  echo "error: the transient stopped at $&last_time s"
  let failures = failures + 1
end

* Aperture delay at 0.5 V
* The source slope is 2.5 mV/ns, so the lag of the MSB bottom plate in ns is its shortfall in mV over 2.5.
let edge_time = -1
let at_source = -1
let at_plate = -1
meas tran edge_time when v(sample_top)=$&half fall=2
meas tran at_source find v(source) at=$&edge_time
meas tran at_plate find v(xdac.bottom9) at=$&edge_time
if (edge_time < 0) | (at_source < 0) | (at_plate < 0)
  echo "error: the aperture measurement did not run"
  let failures = failures + 1
end
let aperture = (at_source - at_plate) / 2.5e-3

* Time constant of the path at 0.5 V
* The 40 mV step at 515 ns settles with the path's time constant, which with R_on gives the sampled
* capacitance. The rest of the aperture delay is the time that the top plates take to open.
let step_level = 0.5 + 0.04*(1 - exp(-1))
let step_crossing = -1
meas tran step_crossing when v(xdac.bottom9)=$&step_level rise=1 from=515n to=525n
if step_crossing lt 0
  echo "error: the step at 0.5 V did not settle"
  let failures = failures + 1
end
let time_constant = step_crossing - 515.025e-9

* Time constant at each level, for the record
let window = 2
foreach level 0 0.25 0.5 0.75 1
  let step_start = 20e-9 + 120e-9*window + 15.025e-9
  let step_end = step_start + 9e-9
  let direction = 1 - 2*($level gt 0.6)
  let target = $level + direction*0.04*(1 - exp(-1))
  let crossing = -1
  meas tran crossing when v(xdac.bottom9)=$&target cross=1 from=$&step_start to=$&step_end
  let tau_ps = (crossing - step_start)*1e12
  echo "input_path: time constant $&tau_ps ps at $level V"
  let window = window + 1
end

* Path R_on at each level
* Each switch's R_on is its drain-source voltage over its own current 0.2 ns after the step and after
* the return step, and the path is the main switch and the MSB bus switch in series.
let main_current = @n.xswitch.xmswitch1.nsg13_lv_nmos[ids] + @n.xswitch.xmswitch2.nsg13_lv_nmos[ids]
let main_ohm = abs((v(vin) - v(bus)) / main_current)
let bus_ohm = abs((v(xdac.bottom9) - v(bus)) / @n.xdac.xmbus9.nsg13_lv_nmos[ids])
let window = 2
let index = 0
let ron = vector(5)
foreach level 0 250 500 750 1000
  let start = 20e-9 + 120e-9 * window
  let path = 0
  foreach at 15.2e-9 25.2e-9
    let probe_time = start + $at
    let main_value = -1
    let bus_value = -1
    meas tran main_value find main_ohm at=$&probe_time
    meas tran bus_value find bus_ohm at=$&probe_time
    if (main_value <= 0) | (bus_value <= 0) | (main_value > 1e5) | (bus_value > 1e5)
      echo "error: R_on measurement at $level mV did not run"
      let failures = failures + 1
    end
    let path = path + (main_value + bus_value) / 2
  end
  let ron[index] = path
  let window = window + 1
  let index = index + 1
end

if failures gt 0
  echo "error: $&failures failed checks, so no figure is printed"
else
  echo "aperture_delay_ns = $&aperture"
  let time_constant_ns = time_constant*1e9
  let ron_0 = ron[0]
  let ron_1 = ron[1]
  let ron_2 = ron[2]
  let ron_3 = ron[3]
  let ron_4 = ron[4]
  let sample_capacitance = time_constant/(1e3 + ron_2)
  echo "time_constant_ns = $&time_constant_ns"
  echo "sample_capacitance = $&sample_capacitance"
  echo "ron_0 = $&ron_0"
  echo "ron_1 = $&ron_1"
  echo "ron_2 = $&ron_2"
  echo "ron_3 = $&ron_3"
  echo "ron_4 = $&ron_4"
end
.endc

.end
