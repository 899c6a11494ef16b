Input path with bootstrap switch

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}

* sample clock, 2.5 fast cycles high every 417 ns
VCLOCK CLOCK 0 pulse(0 {vdd} 20n 100p 100p 43.4n 417n)
XDRIVE SAMPLE CLOCK VDDD 0 sg13g2_buf_1

* source through 1 kohm
* Window 0 warms up near 0.5 V.
* Windows 1 to 5 ramp at 2.5 mV/ns and pass 0.15, 0.325, 0.5, 0.675 and 0.85 V as SAMPLE falls.
* Windows 6 to 10 hold 0, 0.25, 0.5, 0.75 and 1.0 V. Windows 11 and 12 hold 1.05 V and VDDA.
VSOURCE SOURCE 0 pwl(0n 0.5
+ 427n 0.01625 497n 0.19125 844n 0.19125 914n 0.36625 1261n 0.36625 1331n 0.54125
+ 1678n 0.54125 1748n 0.71625 2095n 0.71625 2165n 0.89125
+ 2322n 0 2582n 0 2739n 0.25 2999n 0.25 3156n 0.5 3416n 0.5 3573n 0.75 3833n 0.75 3990n 1 4250n 1
+ 4407n 1.05 4874n 1.05 4924n {vdd})
RSOURCE SOURCE VIN 1k

* forced 100 uA through the switch
* It leaves BUS and returns into VIN, so the 1 kohm carries none and VIN stays at the source level.
IFORCE BUS VIN pwl(0n 0
+ 2526n 0 2527n 100u 2542n 100u 2544n -100u 2560n -100u 2561n 0
+ 2943n 0 2944n 100u 2959n 100u 2961n -100u 2977n -100u 2978n 0
+ 3360n 0 3361n 100u 3376n 100u 3378n -100u 3394n -100u 3395n 0
+ 3777n 0 3778n 100u 3793n 100u 3795n -100u 3811n -100u 3812n 0
+ 4194n 0 4195n 100u 4210n 100u 4212n -100u 4228n -100u 4229n 0)

XDUT VDDA 0 VIN BUS SAMPLE bootstrap_switch

* bus wire and sampled plates
* Each unit has its bottom plate on BUS and its top plate (PLUS) on PLATES.
XWIRE BUS 0 cparasitic c=50f
XPLATE0 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE1 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE2 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE3 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE4 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE5 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE6 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE7 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE8 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE9 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE10 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE11 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE12 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE13 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE14 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE15 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE16 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE17 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE18 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE19 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE20 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE21 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE22 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE23 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE24 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE25 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE26 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE27 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE28 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE29 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE30 PLATES BUS cap_cmim w=3.6u l=3.6u
XPLATE31 PLATES BUS cap_cmim w=3.6u l=3.6u

* top plates held at VCM
* The 100 ohm stands in for the top-plate reset switch.
VCM VCM 0 0.4
RCM VCM PLATES 100

.save v(SAMPLE) v(SOURCE) v(VIN) v(BUS) v(VDDA) i(VDDA)
.save v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.release) v(xdut.stack)
.save v(xdut.hold) v(xdut.track) v(xdut.slow) v(xdut.limit) v(xdut.low)

.control
set num_threads=1
echo "input_path: transient over 13 sample periods"
tran 0.1n 5441n
echo "input_path: transient done, measuring"

* node voltages by name
let n_vdda = v(vdda)
let n_vssa = 0 * v(vdda)
let n_vin = v(vin)
let n_bus = v(bus)
let n_sample = v(sample)
let n_gate = v(xdut.gate)
let n_top = v(xdut.top)
let n_bottom = v(xdut.bottom)
let n_release = v(xdut.release)
let n_stack = v(xdut.stack)
let n_hold = v(xdut.hold)
let n_track = v(xdut.track)
let n_slow = v(xdut.slow)
let n_limit = v(xdut.limit)
let n_low = v(xdut.low)
let half = v(vdda)[0] / 2

* aperture delay at each level
* The source slope is 2.5 mV/ns, so the lag in ns is the shortfall in mV divided by 2.5.
let edge = 2
foreach level 150 325 500 675 850
  let edge_time = -1
  meas tran edge_time when v(sample)=$&half fall=$&edge
  if edge_time < 0
    echo "Error: no falling SAMPLE edge number $&edge"
  end
  let at_source = -1
  let at_bus = -1
  meas tran at_source find v(source) at=$&edge_time
  meas tran at_bus find v(bus) at=$&edge_time
  if (at_source < 0) | (at_bus < 0)
    echo "Error: aperture measurement at $level mV did not run"
  end
  let delay = (at_source - at_bus) / 2.5e-3
  echo "aperture_delay_{$level}mv_ns = $&delay"
  if $level = 500
    let aperture = delay
  end
  let edge = edge + 1
end
echo "aperture_delay_ns = $&aperture"

* on resistance at each level
* The current is +100 uA from 5 to 20 ns into the window and -100 uA from 22 to 38 ns.
let across = v(vin) - v(bus)
let window = 6
let ron_min = 1e9
let ron_max = 0
foreach level 0 250 500 750 1000
  let start = 20e-9 + 417e-9 * window
  let forward_time = start + 19e-9
  let reverse_time = start + 37e-9
  let forward = -1
  let reverse = 1
  meas tran forward find across at=$&forward_time
  meas tran reverse find across at=$&reverse_time
  if (forward < 0) | (reverse > 0)
    echo "Error: on-resistance measurement at $level mV did not run"
  end
  let ron = (forward - reverse) / (2 * 100e-6)
  echo "ron_{$level}mv_ohm = $&ron"
  if ron < ron_min
    let ron_min = ron
  end
  if ron > ron_max
    let ron_max = ron
  end
  let window = window + 1
end
let ron_spread = 100 * (ron_max - ron_min) / (ron_max + ron_min)
echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_pct = $&ron_spread"

* supply charge of one sample and idle current
* Window 8 tracks 0.5 V, and its last 60 ns of hold show the idle current.
let supply_charge = 1
let idle = 1
meas tran supply_charge integ i(vdda) from=3356e-9 to=3773e-9
meas tran idle avg i(vdda) from=3710e-9 to=3770e-9
if (supply_charge > 0) | (idle > 0.1)
  echo "Error: supply measurement did not run"
end
let energy = -supply_charge * v(vdda)[0] * 1e12
let idle_na = -idle * 1e9
echo "energy_per_sample_pj = $&energy"
echo "idle_current_na = $&idle_na"

* terminal stress of each device
* Window 11 holds VIN at 1.05 V and window 12 at VDDA, each through tracking and hold.
let in_range = (time ge 4407e-9) & (time le 4874e-9)
let at_vdda = time ge 4974e-9
set pairs = ( Mhold_p hold sample Mhold_p hold vdda Mhold_p sample vdda
+ Mhold_n hold sample Mhold_n hold vssa Mhold_n sample vssa
+ Mtrack_p track hold Mtrack_p track vdda Mtrack_p hold vdda
+ Mtrack_n track hold Mtrack_n track vssa Mtrack_n hold vssa
+ Mslow_p slow hold Mslow_p slow vdda Mslow_p hold vdda
+ Mslow_n slow hold Mslow_n slow limit Mslow_n slow vssa Mslow_n hold limit Mslow_n hold vssa Mslow_n limit vssa
+ Mlimit limit vdda Mlimit limit vssa Mlimit vdda vssa
+ Mlow_p low slow Mlow_p low vdda Mlow_p slow vdda
+ Mlow_n low slow Mlow_n low vssa Mlow_n slow vssa
+ Mswitch1 vin gate Mswitch1 vin bus Mswitch1 vin bottom Mswitch1 gate bus Mswitch1 gate bottom Mswitch1 bus bottom
+ Mswitch2 vin gate Mswitch2 vin bus Mswitch2 vin bottom Mswitch2 gate bus Mswitch2 gate bottom Mswitch2 bus bottom
+ Mfollow vin gate Mfollow vin bottom Mfollow gate bottom
+ Mground bottom low Mground bottom vssa Mground low vssa
+ Mcharge top gate Mcharge top vdda Mcharge gate vdda
+ Mconnect gate release Mconnect gate top Mconnect release top
+ Mrelease release track Mrelease release vdda Mrelease track vdda
+ Mkick release track Mkick release bottom Mkick release vssa Mkick track bottom Mkick track vssa Mkick bottom vssa
+ Mkeep release gate Mkeep release bottom Mkeep gate bottom
+ Mupper gate top Mupper gate stack Mupper top stack
+ Mlower stack vdda Mlower stack slow Mlower vdda slow )
set devices = ( Mhold_p Mhold_n Mtrack_p Mtrack_n Mslow_p Mslow_n Mlimit Mlow_p Mlow_n
+ Mswitch1 Mswitch2 Mfollow Mground Mcharge Mconnect Mrelease Mkick Mkeep Mupper Mlower )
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

* largest of each device and of all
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
echo "vmax_in_range_v = $&vmax_in_range"
echo "vmax_at_vdda_v = $&vmax_at_vdda"
rusage time
.endc

.end
