Input path with bootstrap switch and C-DAC

* Supplies, reference and bias current
* Everything ramps up from zero, where the operating point is trivial, because the isolated wells'
* junction models stop the operating point at full supply.
VDDA VDDA 0 pwl(0 0 10n {vdd})
VDDD VDDD 0 pwl(0 0 10n {vdd})
VREF_SOURCE REF_SOURCE 0 pwl(0 0 10n {vref})
RREF REF_SOURCE VREF 50
IBIAS IBIAS 0 pwl(0 0 10n {ibias})
VFAST FAST_IN 0 pwl(0 0 10n {vdd})
XFAST FAST FAST_IN VDDD 0 sg13g2_buf_1

* Bias bank for VCM
* VCM starts at the level that the precharge leaves at the end of reset, which the bias bench shows
* from power-up, so this bench runs out of reset.
VRESET RST_N 0 {vdd}
XBIAS VDDA 0 VREF IBIAS FAST RST_N VBP VCM bias_bank
.ic v(vcm)={0.3*vref}

* Sample clocks, 2 and 2.5 fast cycles high every 417 ns
VSAMPLE_TOP SAMPLE_TOP_IN 0 pulse(0 {vdd} 20n 100p 100p 34.6n 417n)
VSAMPLE SAMPLE_IN 0 pulse(0 {vdd} 20n 100p 100p 43.3n 417n)
XSAMPLE_TOP SAMPLE_TOP SAMPLE_TOP_IN VDDD 0 sg13g2_buf_4
XSAMPLE SAMPLE SAMPLE_IN VDDD 0 sg13g2_buf_4

* Source through 1 kohm
* Window 0 warms up at 0.5 V. Windows 1 to 5 ramp at 2.5 mV/ns and pass 0.15, 0.325, 0.5, 0.675 and
* 0.85 V as SAMPLE_TOP falls. Windows 6 to 10 hold 0, 0.25, 0.5, 0.75 and 1.0 V, each with a 40 mV
* step from 15 to 25 ns into tracking. Windows 11 and 12 hold 1.05 V and windows 13 and 14 VDDA.
VSOURCE SOURCE 0 pwl(0n 0.5
+ 427n 0.03825 476.7n 0.1625 844n 0.21325 893.7n 0.3375
+ 1261n 0.38825 1310.7n 0.5125 1678n 0.56325 1727.7n 0.6875
+ 2095n 0.73825 2144.7n 0.8625 2372n 0.8625 2373n 0
+ 2537n 0 2537.05n 0.04 2547n 0.04 2547.05n 0
+ 2789n 0 2790n 0.25 2954n 0.25 2954.05n 0.29
+ 2964n 0.29 2964.05n 0.25 3206n 0.25 3207n 0.5
+ 3371n 0.5 3371.05n 0.54 3381n 0.54 3381.05n 0.5
+ 3623n 0.5 3624n 0.75 3788n 0.75 3788.05n 0.71
+ 3798n 0.71 3798.05n 0.75 4040n 0.75 4041n 1
+ 4205n 1 4205.05n 0.96 4215n 0.96 4215.05n 1
+ 4457n 1 4458n 1.05 4874n 1.05 4875n 1.05
+ 5291n 1.05 5292n {vdd} 5708n {vdd} 5709n {vdd})
RSOURCE SOURCE VIN 1k

* Code lines
* Every window tracks with the first trial code on the lines. The hold codes before windows 11 to 14
* leave the MSB plates at 0, VREF, 0 and VREF when tracking starts.
VCODE9 CODE9 0 pwl(0n {vdd} 4290n {vdd} 4290.1n 0 4612n 0 4612.1n {vdd} 5124n {vdd} 5124.1n 0 5446n 0 5446.1n {vdd} 5958n {vdd} 5958.1n 0 6280n 0 6280.1n {vdd})
XCODE9 D9 CODE9 VDDD 0 sg13g2_buf_1
VCODE8 CODE8 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE8 D8 CODE8 VDDD 0 sg13g2_buf_1
VCODE7 CODE7 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE7 D7 CODE7 VDDD 0 sg13g2_buf_1
VCODE6 CODE6 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE6 D6 CODE6 VDDD 0 sg13g2_buf_1
VCODE5 CODE5 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE5 D5 CODE5 VDDD 0 sg13g2_buf_1
VCODE4 CODE4 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE4 D4 CODE4 VDDD 0 sg13g2_buf_1
VCODE3 CODE3 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE3 D3 CODE3 VDDD 0 sg13g2_buf_1
VCODE2 CODE2 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE2 D2 CODE2 VDDD 0 sg13g2_buf_1
VCODE1 CODE1 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE1 D1 CODE1 VDDD 0 sg13g2_buf_1
VCODE0 CODE0 0 pwl(0n 0 4707n 0 4707.1n {vdd} 5029n {vdd} 5029.1n 0 5541n 0 5541.1n {vdd} 5863n {vdd} 5863.1n 0)
XCODE0 D0 CODE0 VDDD 0 sg13g2_buf_1

* Input path, P side
XSWITCH VDDA 0 VIN BUS GATE SAMPLE bootstrap_switch
XDAC VDDA 0 VREF VCM 0 BUS GATE TOP X SAMPLE_TOP SAMPLE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 cdac

* Wire loads and coupling as in the core
XWIRE_BUS BUS 0 cparasitic c=50f
XWIRE_GATE GATE 0 cparasitic c=20f
XWIRE_TOP TOP 0 cparasitic c=30f
XWIRE_X X 0 cparasitic c=10f
XWIRE_VREF VREF 0 cparasitic c=200f
XWIRE_VCM VCM 0 cparasitic c=50f
XCOUPLE_GATE GATE TOP cparasitic c=0.5f
XCOUPLE_BUS BUS TOP cparasitic c=0.5f

* Comparator as the TOP load, its other input on VCM
VCHOP CHOP_IN 0 0
VLATCH LATCH_IN 0 0
XCHOP CHOP CHOP_IN VDDD 0 sg13g2_buf_1
XLATCH LATCH LATCH_IN VDDD 0 sg13g2_buf_1
XCOMPARATOR VDDA 0 TOP VCM CHOP LATCH VBP OUTP OUTN comparator

.save v(vdda) v(vref) v(vcm) v(source) v(vin) v(bus) v(gate) v(top) v(sample) v(sample_top)
.save v(xdac.bottom5) v(xdac.bottom6) v(xdac.bottom7) v(xdac.bottom8) v(xdac.bottom9) v(xdac.bottom_extra) v(xdac.down5) v(xdac.down6) v(xdac.down7) v(xdac.down8) v(xdac.down9) v(xdac.drive) v(xdac.drive_b) v(xdac.up5) v(xdac.up6) v(xdac.up7) v(xdac.up8) v(xdac.up9) v(xswitch.bottom) v(xswitch.bus_reset) v(xswitch.hold) v(xswitch.limit) v(xswitch.low) v(xswitch.release) v(xswitch.slow) v(xswitch.stack) v(xswitch.top) v(xswitch.track) v(xdac.drive) v(xswitch.hold)
.save @n.xswitch.xmswitch1.nsg13_lv_nmos[ids] @n.xswitch.xmswitch2.nsg13_lv_nmos[ids] @n.xdac.xmbus9.nsg13_lv_nmos[ids]

.control
set num_threads=1
* Tighten reltol so that the few millivolts across the switches during the R_on steps are resolved.
option reltol=1e-5
echo "input_path: transient over 15 sample periods"
tran 0.05n 6275n
echo "input_path: transient done, measuring"
let failures = 0
let half = v(vdda)[length(time) - 1] / 2

* A transient that stopped early fails every figure below
let last_time = time[length(time) - 1]
if last_time < 6.27e-6
  echo "error: the transient stopped at $&last_time s"
  let failures = failures + 1
end

* VCM from the bias bank over the first sample
* A failed operating point falls back to a transient start that ignores the initial condition on VCM.
* Later windows hold codes that leave TOP far from VCM, and each top-plate reset then moves VCM by design.
let settled = (time ge 20e-9) & (time le 400e-9)
let vcm_ratio = (v(vcm)/v(vref))*settled + 0.3*(1 - settled)
let vcm_low = vecmin(vcm_ratio)
let vcm_high = vecmax(vcm_ratio)
echo "input_path: VCM at $&vcm_low to $&vcm_high of VREF"
if (vcm_low lt 0.294) | (vcm_high gt 0.306)
  echo "error: VCM left 2% of 0.3 VREF"
  let failures = failures + 1
end

* node voltages by name
let n_vdda = v(vdda)
let n_vssa = 0 * v(vdda)
let n_vref = v(vref)
let n_vin = v(vin)
let n_bus = v(bus)
let n_gate = v(gate)
let n_sample = v(sample)
let n_sample_top = v(sample_top)
let n_xdac_bottom5 = v(xdac.bottom5)
let n_xdac_bottom6 = v(xdac.bottom6)
let n_xdac_bottom7 = v(xdac.bottom7)
let n_xdac_bottom8 = v(xdac.bottom8)
let n_xdac_bottom9 = v(xdac.bottom9)
let n_xdac_bottom_extra = v(xdac.bottom_extra)
let n_xdac_down5 = v(xdac.down5)
let n_xdac_down6 = v(xdac.down6)
let n_xdac_down7 = v(xdac.down7)
let n_xdac_down8 = v(xdac.down8)
let n_xdac_down9 = v(xdac.down9)
let n_xdac_drive = v(xdac.drive)
let n_xdac_drive_b = v(xdac.drive_b)
let n_xdac_up5 = v(xdac.up5)
let n_xdac_up6 = v(xdac.up6)
let n_xdac_up7 = v(xdac.up7)
let n_xdac_up8 = v(xdac.up8)
let n_xdac_up9 = v(xdac.up9)
let n_xswitch_bottom = v(xswitch.bottom)
let n_xswitch_bus_reset = v(xswitch.bus_reset)
let n_xswitch_hold = v(xswitch.hold)
let n_xswitch_limit = v(xswitch.limit)
let n_xswitch_low = v(xswitch.low)
let n_xswitch_release = v(xswitch.release)
let n_xswitch_slow = v(xswitch.slow)
let n_xswitch_stack = v(xswitch.stack)
let n_xswitch_top = v(xswitch.top)
let n_xswitch_track = v(xswitch.track)

* Aperture delay at each level
* The source slope is 2.5 mV/ns, so the lag of the MSB bottom plate in ns is its shortfall in mV over 2.5.
let edge = 2
let aperture = -1
foreach level 150 325 500 675 850
  let edge_time = -1
  meas tran edge_time when v(sample_top)=$&half fall=$&edge
  let at_source = -1
  let at_plate = -1
  meas tran at_source find v(source) at=$&edge_time
  meas tran at_plate find v(xdac.bottom9) at=$&edge_time
  if (edge_time < 0) | (at_source < 0) | (at_plate < 0)
    echo "error: aperture measurement at $level mV did not run"
    let failures = failures + 1
  else
    let delay = (at_source - at_plate) / 2.5e-3
    echo "aperture_delay_{$level}mv_ns = $&delay"
    if $level = 500
      let aperture = delay
    end
  end
  let edge = edge + 1
end
if aperture > 0
  echo "aperture_delay_ns = $&aperture"
end

* Path R_on at each level
* A 40 mV source step 15 ns into tracking drives current through the main and MSB bus switches, and
* each switch's R_on is its drain-source voltage over its own current 0.2 ns after the step and after
* the return step. The path is the main switch and the MSB bus switch in series.
let main_current = @n.xswitch.xmswitch1.nsg13_lv_nmos[ids] + @n.xswitch.xmswitch2.nsg13_lv_nmos[ids]
let main_ohm = abs((v(vin) - v(bus)) / main_current)
let bus_ohm = abs((v(xdac.bottom9) - v(bus)) / @n.xdac.xmbus9.nsg13_lv_nmos[ids])
let window = 6
let ron_min = 1e9
let ron_max = 0
let ron_sum = 0
let ron_failures = failures
foreach level 0 250 500 750 1000
  let start = 20e-9 + 417e-9 * window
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
  echo "input_path: at $level mV the main switch has $&main_value ohm and the MSB bus switch $&bus_value ohm"
  if failures = ron_failures
    echo "ron_{$level}mv_ohm = $&path"
  end
  let ron_sum = ron_sum + path
  if path < ron_min
    let ron_min = path
  end
  if path > ron_max
    let ron_max = path
  end
  let window = window + 1
end
let ron_mean = ron_sum / 5
let ron_above = 100 * (ron_max - ron_mean) / ron_mean
let ron_below = 100 * (ron_mean - ron_min) / ron_mean
if failures = ron_failures
  echo "ron_mean_ohm = $&ron_mean"
  echo "ron_max_ohm = $&ron_max"
  echo "ron_above_mean_pct = $&ron_above"
  echo "ron_below_mean_pct = $&ron_below"
end

* Boost over the tracking window
* GATE - BUS 5 ns after SAMPLE rises and 1 ns before SAMPLE_TOP falls, in the windows that hold a level.
let boost = v(gate) - v(bus)
let droop_max = 0
let boost_min = 10
let boost_failures = failures
let window = 6
foreach level 0 250 500 750 1000
  let early_time = 20e-9 + 417e-9 * window + 5e-9
  let late_time = 20e-9 + 417e-9 * window + 33.7e-9
  let early = -1
  let late = -1
  meas tran early find boost at=$&early_time
  meas tran late find boost at=$&late_time
  if (early <= 0) | (late <= 0)
    echo "error: boost measurement at $level mV did not run"
    let failures = failures + 1
  end
  let droop = 1000 * (early - late)
  echo "input_path: at $level mV GATE - BUS is $&early V early and $&late V late in tracking"
  if droop > droop_max
    let droop_max = droop
  end
  if late < boost_min
    let boost_min = late
  end
  let window = window + 1
end
if failures = boost_failures
  echo "gate_boost_min_v = $&boost_min"
  echo "gate_droop_mv = $&droop_max"
end

* Break-before-make around the bus, window 8
* At SAMPLE falling, GATE must be within 0.1 V of BUS before the drivers are enabled. At SAMPLE rising,
* the drivers and the BUS reset must be off before GATE rises 0.3 V above BUS.
let window_start = 20e-9 + 417e-9 * 8
let sample_fall = -1
let sample_rise = -1
let gate_off = -1
let drive_on = -1
let drive_off = -1
let reset_off = -1
let gate_on = -1
let after_fall = window_start + 30e-9
let before_rise = window_start + 417e-9 - 5e-9
let gap = v(gate) - v(bus)
meas tran sample_fall when v(sample)=$&half fall=1 from=$&after_fall
meas tran gate_off when gap=0.1 fall=1 from=$&sample_fall
meas tran drive_on when v(xdac.drive)=$&half rise=1 from=$&sample_fall
meas tran sample_rise when v(sample)=$&half rise=1 from=$&before_rise
meas tran drive_off when v(xdac.drive)=$&half fall=1 from=$&before_rise
meas tran reset_off when v(xswitch.hold)=0.3 fall=1 from=$&before_rise
meas tran gate_on when gap=0.3 rise=1 from=$&before_rise
if (sample_fall < 0) | (gate_off < 0) | (drive_on < 0) | (sample_rise < 0) | (drive_off < 0) | (reset_off < 0) | (gate_on < 0)
  echo "error: a bus timing edge was not found"
  let failures = failures + 1
else
let gate_off_ns = (gate_off - sample_fall) * 1e9
let drive_on_ns = (drive_on - sample_fall) * 1e9
let open_margin = drive_on_ns - gate_off_ns
let drive_off_ns = (drive_off - sample_rise) * 1e9
let reset_off_ns = (reset_off - sample_rise) * 1e9
let gate_on_ns = (gate_on - sample_rise) * 1e9
let last_off = drive_off_ns
if reset_off_ns > last_off
  let last_off = reset_off_ns
end
let close_margin = gate_on_ns - last_off
echo "input_path: SAMPLE falls, GATE off after $&gate_off_ns ns, drivers on after $&drive_on_ns ns"
echo "input_path: SAMPLE rises, drivers off after $&drive_off_ns ns, BUS reset off after $&reset_off_ns ns, GATE on after $&gate_on_ns ns"
echo "bus_open_margin_ns = $&open_margin"
echo "bus_close_margin_ns = $&close_margin"
end

* Isolated wells against VDDA
* Each well must stay below VDDA, where its isolation sits, so that the junction stays reversed.
* Skip the supply ramp, where the source already drives VIN.
let after_ramp = time ge 20e-9
foreach well bus xswitch_bottom xswitch_slow
  let margin = vecmin((n_vdda - n_{$well}) * after_ramp + (1 - after_ramp))
  let highest = vecmax(n_{$well})
  echo "input_path: well $well reaches $&highest V"
  if failures = 0
    echo "well_{$well}_below_vdda_v = $&margin"
  end
end
let highest = vecmax(n_xswitch_top)
let above = vecmax(n_xswitch_top - n_vdda)
echo "input_path: the n-well of Mcharge and Mconnect, on top, reaches $&highest V, $&above V above VDDA"

* Terminal stress of each device over whole samples
* Windows 11 and 12 track 1.05 V from plates at 0 and at VREF, windows 13 and 14 track VDDA the same way.
let in_range = (time ge 4606e-9) & (time le 5440e-9)
let at_vdda = (time ge 5440e-9) & (time le 6274e-9)
set pairs = ( Mswitch1 vin gate Mswitch1 vin bus Mswitch1 gate bus Mswitch2 vin gate
+ Mswitch2 vin bus Mswitch2 gate bus Mfollow bus gate Mfollow bus xswitch_bottom
+ Mfollow gate xswitch_bottom Mbus_reset bus xswitch_low Mbus_reset bus xswitch_bus_reset Mbus_reset bus vssa
+ Mbus_reset xswitch_low xswitch_bus_reset Mbus_reset xswitch_low vssa Mbus_reset xswitch_bus_reset vssa Mbus_reset_hold xswitch_bus_reset xswitch_hold
+ Mbus_reset_hold xswitch_bus_reset vssa Mbus_reset_hold xswitch_hold vssa Mhold_pullup xswitch_hold sample Mhold_pullup xswitch_hold vdda
+ Mhold_pullup sample vdda Mhold_pulldown xswitch_hold sample Mhold_pulldown xswitch_hold vssa Mhold_pulldown sample vssa
+ Mtrack_pullup xswitch_track xswitch_hold Mtrack_pullup xswitch_track vdda Mtrack_pullup xswitch_hold vdda Mtrack_pulldown xswitch_track xswitch_hold
+ Mtrack_pulldown xswitch_track vssa Mtrack_pulldown xswitch_hold vssa Mslow_pullup xswitch_slow xswitch_hold Mslow_pullup xswitch_slow vdda
+ Mslow_pullup xswitch_hold vdda Mslow_pulldown xswitch_slow xswitch_hold Mslow_pulldown xswitch_slow xswitch_limit Mslow_pulldown xswitch_slow vssa
+ Mslow_pulldown xswitch_hold xswitch_limit Mslow_pulldown xswitch_hold vssa Mslow_pulldown xswitch_limit vssa Mlimit xswitch_limit vdda
+ Mlimit xswitch_limit vssa Mlimit vdda vssa Mlow_pullup xswitch_low xswitch_slow Mlow_pullup xswitch_low vdda
+ Mlow_pullup xswitch_slow vdda Mlow_pulldown xswitch_low xswitch_slow Mlow_pulldown xswitch_low vssa Mlow_pulldown xswitch_slow vssa
+ Mground xswitch_bottom xswitch_low Mground xswitch_bottom vssa Mground xswitch_low vssa Mcharge xswitch_top gate
+ Mcharge xswitch_top vdda Mcharge gate vdda Mconnect gate xswitch_release Mconnect gate xswitch_top
+ Mconnect xswitch_release xswitch_top Mrelease xswitch_release xswitch_track Mrelease xswitch_release vdda Mrelease xswitch_track vdda
+ Mkick xswitch_release xswitch_track Mkick xswitch_release xswitch_bottom Mkick xswitch_release vssa Mkick xswitch_track xswitch_bottom
+ Mkick xswitch_track vssa Mkick xswitch_bottom vssa Mkeep xswitch_release gate Mkeep xswitch_release xswitch_bottom
+ Mkeep gate xswitch_bottom Mupper gate xswitch_top Mupper gate xswitch_stack Mupper gate xswitch_bottom
+ Mupper xswitch_top xswitch_stack Mupper xswitch_top xswitch_bottom Mupper xswitch_stack xswitch_bottom Mlower xswitch_stack vdda
+ Mlower xswitch_stack xswitch_slow Mlower vdda xswitch_slow dac_Mdrive9_pullup xdac_bottom9 xdac_up9 dac_Mdrive9_pullup xdac_bottom9 vref
+ dac_Mdrive9_pullup xdac_bottom9 vdda dac_Mdrive9_pullup xdac_up9 vref dac_Mdrive9_pullup xdac_up9 vdda dac_Mdrive9_pullup vref vdda
+ dac_Mdrive9_pulldown xdac_bottom9 xdac_down9 dac_Mdrive9_pulldown xdac_bottom9 vssa dac_Mdrive9_pulldown xdac_down9 vssa dac_Mbus9 xdac_bottom9 gate
+ dac_Mbus9 xdac_bottom9 bus dac_Mbus9 gate bus dac_Mdrive8_pullup xdac_bottom8 xdac_up8 dac_Mdrive8_pullup xdac_bottom8 vref
+ dac_Mdrive8_pullup xdac_bottom8 vdda dac_Mdrive8_pullup xdac_up8 vref dac_Mdrive8_pullup xdac_up8 vdda dac_Mdrive8_pullup vref vdda
+ dac_Mdrive8_pulldown xdac_bottom8 xdac_down8 dac_Mdrive8_pulldown xdac_bottom8 vssa dac_Mdrive8_pulldown xdac_down8 vssa dac_Mbus8 xdac_bottom8 gate
+ dac_Mbus8 xdac_bottom8 bus dac_Mbus8 gate bus dac_Mdrive7_pullup xdac_bottom7 xdac_up7 dac_Mdrive7_pullup xdac_bottom7 vref
+ dac_Mdrive7_pullup xdac_bottom7 vdda dac_Mdrive7_pullup xdac_up7 vref dac_Mdrive7_pullup xdac_up7 vdda dac_Mdrive7_pullup vref vdda
+ dac_Mdrive7_pulldown xdac_bottom7 xdac_down7 dac_Mdrive7_pulldown xdac_bottom7 vssa dac_Mdrive7_pulldown xdac_down7 vssa dac_Mbus7 xdac_bottom7 gate
+ dac_Mbus7 xdac_bottom7 bus dac_Mbus7 gate bus dac_Mdrive6_pullup xdac_bottom6 xdac_up6 dac_Mdrive6_pullup xdac_bottom6 vref
+ dac_Mdrive6_pullup xdac_bottom6 vdda dac_Mdrive6_pullup xdac_up6 vref dac_Mdrive6_pullup xdac_up6 vdda dac_Mdrive6_pullup vref vdda
+ dac_Mdrive6_pulldown xdac_bottom6 xdac_down6 dac_Mdrive6_pulldown xdac_bottom6 vssa dac_Mdrive6_pulldown xdac_down6 vssa dac_Mbus6 xdac_bottom6 gate
+ dac_Mbus6 xdac_bottom6 bus dac_Mbus6 gate bus dac_Mdrive5_pullup xdac_bottom5 xdac_up5 dac_Mdrive5_pullup xdac_bottom5 vref
+ dac_Mdrive5_pullup xdac_bottom5 vdda dac_Mdrive5_pullup xdac_up5 vref dac_Mdrive5_pullup xdac_up5 vdda dac_Mdrive5_pullup vref vdda
+ dac_Mdrive5_pulldown xdac_bottom5 xdac_down5 dac_Mdrive5_pulldown xdac_bottom5 vssa dac_Mdrive5_pulldown xdac_down5 vssa dac_Mbus5 xdac_bottom5 gate
+ dac_Mbus5 xdac_bottom5 bus dac_Mbus5 gate bus dac_Mextra_bus xdac_bottom_extra gate dac_Mextra_bus xdac_bottom_extra bus
+ dac_Mextra_bus gate bus dac_Mextra_ref_nmos vssa xdac_drive dac_Mextra_ref_nmos vssa xdac_bottom_extra dac_Mextra_ref_nmos xdac_drive xdac_bottom_extra
+ dac_Mextra_ref_pmos xdac_bottom_extra xdac_drive_b dac_Mextra_ref_pmos xdac_bottom_extra vssa dac_Mextra_ref_pmos xdac_bottom_extra vdda dac_Mextra_ref_pmos xdac_drive_b vssa
+ dac_Mextra_ref_pmos xdac_drive_b vdda dac_Mextra_ref_pmos vssa vdda )
set devices = ( Mswitch1 Mswitch2 Mfollow Mbus_reset Mbus_reset_hold Mhold_pullup Mhold_pulldown Mtrack_pullup
+ Mtrack_pulldown Mslow_pullup Mslow_pulldown Mlimit Mlow_pullup Mlow_pulldown Mground Mcharge
+ Mconnect Mrelease Mkick Mkeep Mupper Mlower dac_Mdrive9_pullup dac_Mdrive9_pulldown
+ dac_Mbus9 dac_Mdrive8_pullup dac_Mdrive8_pulldown dac_Mbus8 dac_Mdrive7_pullup dac_Mdrive7_pulldown dac_Mbus7 dac_Mdrive6_pullup
+ dac_Mdrive6_pulldown dac_Mbus6 dac_Mdrive5_pullup dac_Mdrive5_pulldown dac_Mbus5 dac_Mextra_bus dac_Mextra_ref_nmos dac_Mextra_ref_pmos )
foreach device $devices
  let in_range_$device = 0
  let at_vdda_$device = 0
end
let index = 1
let count = $#pairs
while index < count
  let first = index + 1
  let second = index + 2
  set device = $pairs[$&index]
  let across = abs(n_$pairs[$&first] - n_$pairs[$&second])
  let worst = vecmax(across * in_range)
  if worst > in_range_$device
    let in_range_$device = worst
  end
  let worst = vecmax(across * at_vdda)
  if worst > at_vdda_$device
    let at_vdda_$device = worst
  end
  let index = index + 3
end

* Largest of each device and of all
let vmax_in_range = 0
let vmax_at_vdda = 0
echo "stress  device  VIN 1.05 V  VIN VDDA"
foreach device $devices
  let shown_in_range = in_range_$device
  let shown_at_vdda = at_vdda_$device
  echo "stress  $device  $&shown_in_range  $&shown_at_vdda"
  if shown_in_range > vmax_in_range
    let vmax_in_range = shown_in_range
  end
  if shown_at_vdda > vmax_at_vdda
    let vmax_at_vdda = shown_at_vdda
  end
end

* Figures, withheld after any failure
if failures > 0
  echo "error: $&failures measurements failed, so no stress figure is printed"
else
  echo "vmax_in_range_v = $&vmax_in_range"
  echo "vmax_at_vdda_v = $&vmax_at_vdda"
end
rusage time
.endc

.end
