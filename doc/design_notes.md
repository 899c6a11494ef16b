# Design notes

Each entry is a failure met while building Cluvik, with its cause and the fix that was made.

## Build and tools

**xschem wrote netlists with no terminals.** The shell had `PDK=sky130A`, which a `PDK ?=` in the Makefile kept, so
xschem loaded the sky130 settings and dropped every pin list. The Makefile now overrides PDK with ihp-sg13g2.

**ngspice read an included file's title as a netlist line.** A plain first line in `design/cluvik.spice` became a
capacitor. Included files start with a comment line instead.

**The whole converter had no operating point.** With every supply at its full value at time zero, gmin and source
stepping both failed and the transient started from NaN. The benches now ramp every supply, the reference and the
bias current up from zero under reset, where the operating point is trivial.

**The VCM divider outlasted a fast bench.** Its time constant is about 10 us, against 2.6 us for a whole fast bench,
and the first benches hid that with an initial condition on VCM. The bias bank now precharges VCM from a switched
divider while RST_N is low, and the converter benches hold RST_N low for 200 ns after the reference is up.

**XSPICE devices cut the time step.** ngspice lowers trtol to 1 when a circuit has XSPICE devices, which made a
fast sample about 1.5 times slower. The option `xtrtol=7` restores the usual value, and the bridges' own delays
keep the events in order.

**A full C-DAC code sweep took over ten CPU minutes.** Three sweeps of 1024 codes, each through kit buffers, ran at a
50 ps step ceiling. The sweep at zero input now runs once with a 0.5 ns ceiling, and the sweeps at 0.9 of full scale
run only the first 32 codes, which hold the extremes of X.

**The bias current could not be written out.** ngspice 45 has no `i()` of a current source, so `wrdata` failed and
left no file. A 0 V source in series senses it.

## Logic view

**adc_bridge passes an unknown between its thresholds.** Icarus counted 0 to x to 1 as two rising clock edges. CLK,
RST_N, START and MODE use one threshold at 0.6 V; only the comparator bridge keeps a window, which the logic reads as
0 unless it is a clean 1.

**XSPICE delays default to 1 ns.** adc_bridge and d_cosim delays, not just dac_bridge edges, were 1 ns. The bridges
now have 10 ps and d_cosim 0.3 ns, which stands for the flops' clock to output.

**ivlng sets its inputs without an event at start.** A reset held from time zero acted only at the first CLK
edges, and until then the outputs were unknown, so LATCH sat at 0.6 V. The output bridges drive 0 for an unknown,
and the benches hold RST_N low for more than one CLK cycle.

**ngspice lowers the case of d_cosim's sim_args.** signoff links the Icarus build into each run folder under a
lower-case name, so `$ROOT/build/rtl/sar_control.vvp` is the path to give.

**The first word after reset was taken on an empty boost capacitor.** The logic held SAMPLE high under reset and
while idle, so each bootstrapped switch tracked from power-up, and its boost capacitor, which charges only while
SAMPLE is low, was still empty at the first sampling edge. The gate got no boost and the bus did not follow the
input. The first fast word at -0.9 of full scale was 11.7 LSB off at ss_cold on the schematic (`convert_fast`, circuits
of e9958fb), and a whole-IP deck with the extracted comparator and a 100 ns supply ramp saw 204 LSB. Tracking the whole
idle time would also droop the gate, by about 0.8 V over 400 us at ff_hot. SAMPLE_TOP and SAMPLE now reset to 0 and
rise only in the two cycles before each sampling edge, so the capacitor charges under reset and while idle. The same
bench then gave 0.33 LSB at tt, ss_cold and ff_hot, in fast and slow mode.

**The first decision after sampling remembered the input's excursion.** Between the SAMPLE_TOP edge and the first
trial on the bottom plates, about 12.5 ns at tt, the top plates follow a moving input, by about 40 mV at the slope of
a -0.5 dBFS 1.2 MHz sine. The first trial then stood for only about 5 ns before the first LATCH edge, and the
equalizer, which only a falling LATCH edge starts, had not run, so the preamp still carried the excursion. A word
sampled a few LSB past mid-scale, moving away from it, kept an MSB trial that should have been dropped. The DC
benches and the memory bench hold the input still, and the agreement bench judges no word near mid-scale, so none
showed it. The `convert_moving` bench (eight fast words up to about 9 LSB past alternate zero crossings, each against
the word that its own held charge gives) gave, on the schematic of 6230be1, 3.88 LSB at tt, 3.42 LSB at ss_cold and
1.78 LSB at ff_hot, against 1.5. Each cycle map below keeps 24 cycles and adds a LATCH pulse on the first trial whose
decision is dropped, so that the equalizer runs before the first decision:

| Cycle map | convert_moving, tt, ss_cold, ff_hot | What else it did |
|---|---|---|
| Equalizing pulse in cycle 3, first conversion in cycles 4 to 13, no idle cycle before the second (b2f88c0) | 0.46, 0.45, 0.47 LSB (schematic) | The chopper crossed on the edge where the DAC stepped to the second conversion's first trial. On the extracted comparator at tt the second conversion's held charge then moved by 6.6 to 7.6 LSB whenever the first code's MSB was 0. The first trial stood 1.5 cycles, and at 100 kS/s and ff_hot the chopper's off switches, which leak across the top plates for as long as a trial stands, took a code off either end: slow_dc_error 2.17 LSB, first_word_slow 1.67 LSB (CI run of b2f88c0) |
| The same with SAMPLE a cycle longer in slow mode (9de3b6a) | not rerun | convert_slow at ff_hot 1.17 LSB again; the crossing on the DAC's step stayed |
| Tracking one cycle, equalizing pulse in cycle 2, both conversions in their old cycles, SAMPLE falling with the pulse in slow mode (kept) | 0.45, 0.65, 0.45 LSB (CI run of 02fcf06) | On the extracted comparator convert_moving at tt gave 0.37 LSB with both phases' held charge within 1.02 LSB (circuits and logic of 0172131), and trial_level_dc_error 0.83, 0.67 and 1.33 LSB; slow_dc_error at ff_hot 1.17 LSB (CI run of 02fcf06) |

The kept map crosses the chopper on the falling edge of cycle 12, while the top plates differ only by the residue,
as before. The cycle of tracking that it gives up leaves 17.4 ns in fast mode, about nine times the aperture delay
of 1.90 ns that the agreement bench measures at tt, and 417 ns in slow mode. The benches' first sampling edge and
stop time, and the residue reader's instants, moved with it.

**One cycle of top-plate reset did not settle a step of nearly full scale.** In the map above SAMPLE_TOP and SAMPLE
rose together on the rising edge of cycle 0, so the bottom plates left the previous sample's last code for the new
input while the top-plate reset held the top plates at VCM. After a step of about 0.9 of full scale that kicks the top
plates by about 550 mV differential, and the reset, two stacked NMOS at VCM with about 0.6 V of gate drive at 1.08 V,
is slowest on the plate kicked upward. In its one cycle (17.4 ns) it left up to 5.0 mV between the top plates 0.3 ns
before the sampling edge at ss_cold, about 4 LSB of held input. The DC benches step by at most 0.6 of full scale and
the moving-input bench by a few LSB, so none showed it. `convert_step` (fast DC inputs near +0.9 and -0.9 of full
scale in turn) gave 3.67 LSB at ss_cold, 2.33 LSB at ss, 1.08 V, 70 C and 0.67 LSB at tt and ff_hot (schematic, logic
of 25c2bf6). The last decision of a sample is taken as CLK falls in cycle 23 and the DAC is not needed after it, so a
falling-edge flop now raises SAMPLE_TOP and SAMPLE on that edge, and the reset has a cycle and a half (26 ns). The
sampling edge and the rest of the map stay. 0.3 ns before the sampling edge the top plates then differ by at most 0.07
mV at ss_cold and 0.03 mV at ss, 1.08 V, 70 C (probe copies of the bench's runs), and `make step-crossings` gave 0.67
LSB at all twelve crossings of tt, ss and ff with 1.08 and 1.32 V and 0 and 70 C (logic of 649c1d1). A wider reset
pair was not tried: it already leaks 180.8 pA at ff_hot against 20 pA, and slow_dc_error at ff_hot carries that
leakage. The second code's last bit now never stands on the DAC, so the offset measurement takes the second code from
the word.

## Bootstrapped switch

**Load capacitors without a DC path stopped the operating point.** Their top plates on BUS left 32 internal series
resistors on a floating node. The top plates go to the fixed side and the bottom plates to BUS, as in the DAC.

**The gate pull-down saw 1.55 V.** A single device with its gate at VDDA, driven from a fast inverter, saw 1.55 V at
tt and 1.67 V with the input at VDDA. Two stacked devices now share it, the upper one gated by the boost capacitor's
top plate, each with its bulk on its source, fed through a current limit so the stack follows the gate down.

**Body effect spread R_on.** With the main switch's bulk at VSSA, gate to bulk reached 2.3 V. The switch sits in an
isolated p-well tied to the capacitor's bottom plate, which brings the spread of R_on to 1.9 to 3.6%.

**A long pull-down driven straight from the clock kicked its node 0.12 V above VDDA.** A small switching device in
series with a separate L = 1 um limiter, whose gate is tied to VDDA, replaced it.

**A slow track inverter let the boost couple its node up to 1.65 V.** The track and low inverters are stiffer
(2 um and 1 um) and the kick device smaller (0.5 um).

## C-DAC

**The code sweep showed bit weights off by up to 1.5 LSB.** Stepping every code after one sample at zero input
swings the top plates by +-0.3 V, where the preamp's gate capacitance and the switches' junctions change with
voltage, so the far codes read compressed. A conversion decides with the top plates near VCM, where these
parasitics hold the charge they had while sampling. The bench now samples each code's ideal threshold and reads the
residue, which puts every threshold within 0.02 LSB at tt.

**ngspice's .func lost a subcircuit parameter of the same name.** A code line built as a subcircuit with a parameter
k, passed to a function whose own argument was also k, gave wrong bits. The code lines are now written out at the
top level, and the nested function is written inline, since a three-deep call failed to find it.

**The bus switches and the DAC drivers changed on the same edge.** At SAMPLE falling, each MSB driver turned on while
its bus switch was still open to BUS, so the drivers of the bits at VREF and of the bits at ground shorted through
BUS for the length of the edge. One offset sample in a CI run and an early C-DAC bench stopped there with "timestep
too small" at node VREF, 0.2 cycles after SAMPLE fell. The C-DAC now opens the bus with SAMPLE and enables the
drivers only from a copy of SAMPLE delayed by an L = 0.5 um inverter pair, and at SAMPLE rising it disables the
drivers first and closes the bus late.

## Switch leakage

**Longer channels leak more in sg13_lv.** Reverse short-channel effect raises the threshold of minimum-length
devices, so at ff_hot an L = 0.3 um switch leaks several times more than an L = 0.13 um one. Leakage is cut by
stacking, narrower devices or a higher source level, not by length.

**Picoamp currents came out wrong at reltol = 1e-4.** The reset switch read 21.9 pA against 3.8 pA. The switch bench
tightens reltol to 1e-6 for its own run, where 1e-5 and 1e-6 agree within 0.05 pA.

**The top-plate reset and chopper switches miss 20 pA at ff_hot.** With the top plate held 0.25 V below VCM = 0.3 V,
the off NMOS source of the reset pair sits only 50 mV above its gate. Over the widths tried, its leakage at ff_hot
times its on-resistance at ss_cold stays near 280 pA kohm, so 20 pA needs about 14 kohm, and TOP (about 1 pF) must
settle within the 35 ns fast tracking window at ss_cold. The attempts, each from the switch and input-path benches:

| Reset pair | Leakage at ff_hot | R_on at ss_cold | Result |
|---|---|---|---|
| two 3u, L = 0.13u (kept) | 173.5 pA | 1.6 kohm | TOP within about 1 mV of VCM 10 ns before SAMPLE_TOP falls |
| two 1u, L = 0.13u | 46 pA | 6.0 kohm | TOP still 33 mV off 10 ns before SAMPLE_TOP falls at ss_cold |
| three 0.5u, L = 0.13u | 14 pA | 21 kohm | too slow by the same measure |
| two 3u, L = 0.5u or 2u | 1274 pA, 1004 pA | | longer channels leak more |

The chopper behaves alike. A thin-oxide switch driven to VDDA tunnels about 120 pA per um of width into its
channel at ff_hot, and for one device leakage times on-resistance stays near 0.7 nA kohm, so 20 pA would take about
36 kohm a switch and break the fast-mode noise limit. A single 0.6u NMOS drew 320 pA on the chopper's input pin,
stacked 0.3u fingers cut the leakage to about 16 pA a switch but raised the fast noise to about 0.45 mV, and the
kept stack of two 0.3u devices beside a 0.6u PMOS draws 156 pA. A higher VCM, a boosted reset gate or a switch whose
gate follows its channel would be needed. The slow DC row at ff_hot, where the leakage would show, is met.

**Floating nodes made the leakage bench's operating point fail silently.** X with the reset off and the SR latch
both sat undefined. The bench gives them initial conditions and checks that VCM does not drift.

## Convergence

**A slow conversion at ss_cold stopped with "timestep too small".** It failed at one comparator decision, 21.7 us into
the run, while the same netlist passed that point with any small change of option. The options now add `itl4=50`,
which lets Newton iterate longer before the step is cut, and the same conversion at ss_cold then converted
exactly.

**Code 512 stood apart at ss_cold.** With the first cut's transmission-gate bus switches, the threshold bench at
ss_cold put both code-512 slots 0.38 LSB above every other code. With the bus switches on the bootstrapped gate the
511 to 512 transition sits at -0.006 LSB at ss_cold (cdac bench, `signoff sim` at ss_cold on commit 59683cc). The
cause in the first cut was not isolated.

**A 1 Tohm shunt on every node stopped the comparator bench's operating point.** `rshunt=1e12` was tried first for
the failing slow conversion, but it made the comparator bench's operating point fail at ss_cold and 0 C in the CI
run. The options keep `itl4=50` alone, with which both pass.

**The switch bench stopped at its start at one crossing.** At ss, 1.08 V, 0 C with best-case passives the transient
ended at 12 ps with "timestep too small" at VREF, after an operating point that needed gmin stepping for the
precharge divider, which floats while RST_N is high. The bench now puts 0.1 fF from every node to ground
(`cshunt`), which runs all eight corners, and it fails when the transient stops short. The reset pair's leakage at
ff_hot moved from 179 to 196 pA with the shunt on the earlier precharge, and both figures held over a 2 us run, so a
floating node in that case keeps the state that the start leaves. With the tapped precharge it reads 180.9 pA. After the sixth comparator and the front end's stress changes
were merged, the same crossing found no operating point at a bus well diode, and a `.nodeset` of every VCM at
0.3 VREF brought all eight corners back (`make crossings` and `signoff sim` on 1b7421f).

## Bootstrapped front end

**The stack's isolated well rose above VDDA and stopped the transient.** Once every isolated p-well was drawn with
the kit's isolation box, the upper gate pull-down's well followed GATE up to about 1.55 V at tt while its isolation
sat at VDDA, and the forward junction ended the run with "timestep too small". That device now sits in the well of
the boost capacitor's bottom plate, which stays at or below BUS.

**The input-path bench lost its operating point with the wells drawn.** The isolation-box junctions stopped gmin
and source stepping at full supply. The bench ramps its supplies up from zero, as the converter benches do.

**The boost capacitor dragged its bottom plate below VSSA when tracking started.** With the bottom-plate ground
released by the first clock inverter, the kick charged GATE while the bottom floated, down to -0.44 V at tt. The
ground switch is now gated by the late clock and is 6u wide, so the bottom dips only to -0.04 V at ss_cold and
-0.075 V at ff_hot.

**The BUS reset and the main switch fought at the start of tracking.** A BUS reset gated by the late clock alone
stayed on for 0.2 ns after GATE rose and pulled the pin down. A series device gated by the first inverter releases
BUS one inverter before the kick.

**GATE took 10.5 ns to fall, so the DAC drivers met a closed bus.** The pull-down's L = 1u limiter and the boost
capacitor discharging through its connect device set that time. A stronger release device opens the connect device
early in the hold, a W = 1u, L = 0.5u limiter with 4u stack devices brings GATE within 0.1 V of BUS in 1.4 to 2.1 ns,
and the C-DAC's delay pair went to L = 2u, which enables the drivers about 1.1 ns after GATE is off at every corner.

**The estimated GATE and BUS coupling to TOP costs about 0.15% of gain.** After TOP opens, BUS returns to VSSA and
GATE falls from BUS + VDDA, both by an amount that follows the input. With 0.5 fF from each to its own TOP, bit 9's
weight in the cdac bench is 0.75 LSB short, and the DC rows show up to 1 LSB at 0.9 of full scale. Routing GATE and
BUS away from TOP sets this margin against the 1.5 LSB rows.

**Edge overshoot put up to 1.47 V across devices at ff_hot.** The input-path bench printed 1.470 V with the input
in range, on the pulldowns of the C-DAC's bit 5 to 8 drivers, and 1.41 V on the boost capacitor's ground switch. A
copy of its deck at ff_hot with every node saved showed that no bottom plate moves while both its driver and its bus
switch are off, so the break-before-make gap was not the cause. Three edges were.

- A rising code line from the kit buffer (about 30 ps) kicked the NOR outputs of bits 5 to 8 up to 0.15 V above
  VDDA, because those gates drive only small pulldowns. The NAND outputs were kicked alike in both directions.
- When bit 9 fell during the hold, TOP fell 0.29 V in about 0.2 ns and pulled the plates held at 0 V down through
  their own units, bit 8 to -0.11 V, which put 1.43 V across their pullups.
- When tracking started, the kick charged GATE with about 1 mA from the boost capacitor, and the 6u ground switch let
  its bottom plate dip to -0.074 V.

The same scan of every device found the C-DAC's L = 2u delay pair, which the bench's table leaves out, swinging its
middle node 0.58 V beyond both rails on each SAMPLE edge, so its devices saw 1.90 V. The pair is now a chain of short
inverters whose one slow stage is an NMOS limiter of L = 2u gated from VREF, with a MIM unit on each slow node. Its
delay moves more with the corner than the pair's did, so the drivers come on 2.8 ns after SAMPLE falls at ff_hot and
4.9 ns at ss_cold, against 2.5 and 3.2 ns before. The fast DC row at ss_cold stays at 0.67 LSB.

Each attempt below was run with `signoff sim signoff/cluvik.toml input_path --corner ff_hot` on the commit named.

| Commit | Change | Largest voltage at ff_hot, VIN 1.05 V and VIN at VDDA |
|---|---|---|
| d00554e | none | 1.470 and 1.470 V (bit 5 pulldown) |
| 3bc816c | 40 fF on each code line, bit 5 to 8 pulldowns at four times their weight, the extra unit's switch at 2.4u, the new delay chain, 20 fF on sample_top_b, Mground 12u, Mkick L = 0.3u | 1.361 and 1.361 V (Mkick) |
| e6e30a6 | 60 fF on each code line, pulldowns at six times, the extra unit's NMOS at 3.6u, 40 fF on SAMPLE in the switch, Mground 18u, Mrelease 1u | 1.354 and 1.354 V (Mkick) |
| 56b16ca (kept) | Mground 24u, Mrelease 0.7u | 1.350 and 1.350 V (Mkick) |

The kept circuit gives 1.235 V at tt and 1.127 V at ss_cold. Path R_on, the aperture delay and the boost droop
move by under 1% at ff_hot, and the wells stay below VDDA as before. The limit of 1.32 V is not met at ff_hot, where VDDA itself is 1.32 V. The kit
buffer driving SAMPLE overshoots the rail by 25 mV even with the 40 fF now on it (33 mV before), and the remaining
figures are edges of 20 to 30 mV beyond the rails on release, GATE and the bottom plates. A larger ground
switch or more code-line load gains a few millivolts at most.

Outside the bench's table, the internal nodes of the NAND and NOR gates still reach 1.49 V when drive switches with
the code at the opposite level, because the floating node between the stacked devices takes the channel charge, as it
did before. The LSB plate of bit 0 reaches 1.43 V when the bench drops every LSB code line together, the X reset
2.07 V because the bench changes the LSB code lines while SAMPLE_TOP is high, which the logic never does, and the top
reset 1.42 V because the bench holds 1.05 V under an all-zero code, which drives TOP to -0.28 V.

**The input-path bench at ss_cold lost VCM before these changes.** Its operating point failed gmin and source
stepping and ngspice fell back to a transient operating point, which drops the initial condition on VCM. VCM started
at 0.03 V and TOP was reset to about 0.05 V throughout, and the aperture delay read 2.57 ns. On 3bc816c the operating
point converges, VCM starts at 0.3 V and the aperture delay reads 1.84 ns. The bench still depends on that
convergence, so a run whose log shows a transient operating point has no valid ss_cold figure.

## Comparator and bias bank

**The preamp's noise was set by its settling time.** Integrated output noise over the gain scales as 1/(gm tau), so
a wider pair or a larger load alone trades noise against settling one for one. The tail went to 80 uA fast and
3.6 uA slow, the pair to 8 fingers of 6u/0.2u, the cross-coupled load to 14 of 16 fingers, and each output got
25 fF, which gave 0.397 mV fast and 0.265 mV slow at the input pins. The noise follows the total capacitance on
each output, so once the comparator was drawn its 60 fF of output wiring counted toward the same total. The drawn
capacitor is now 10 fF, and with the wire estimates of the drawn layout the `comparator_noise` bench gives
0.341 mV fast and 0.229 mV slow at tt.

**The neutralization capacitors set the attenuation.** The capacitors from each gate to the opposite output present
a negative Miller capacitance at the inputs. At 22 fF the schematic's input was 61 fF in fast mode and the
attenuation from pin to top plate 0.601, which lowered the input-referred noise by 5% at no cost in current. With
34 fF of drawn wiring on each gate the input is 90 fF and the attenuation 0.585.

**The chopper drive and the StrongARM were sized for 3 fF of wiring.** Drawn, each control net of the chopper
carries 10 to 23 fF and each StrongARM node 22 to 44 fF. The chopper's minimum inverters with their L = 0.5 um
delay stages then turned the direct switches on 5 ns after CHOP instead of 1 ns, and the StrongARM, whose input pair
sees only about 0.58 V of gate drive from the preamp's 0.5 V outputs, took 2.8 ns to decide from 12 mV.
The chopper drive is now four fingers of 1.2u and 0.6u, the select and inverter stages two fingers, and the delay
stages 1.2u and 0.6u at L = 0.13 um. The break still comes from sensing the drive itself, with 160 ps of dead time
at ff_hot on the schematic and 290 to 310 ps on the drawn layout. The StrongARM's input pair is 8 fingers of 2u, its tail
16 fingers, and its regeneration pairs 4 fingers each.

**VBP settled slowly with a large tail.** With 80 fingers of 2u/0.5u, VBP took 218 ns after a change to fast mode,
because the single diode at 1 uA discharges the tail's gate capacitance. The unit is now 1u/0.5u in the tail and in
the bias bank's diodes, and VBP settles in 135 to 160 ns over the corners and crossings.

**The VCM precharge was off by up to 1.8%.** The switches' on-resistances add to the divider's legs in a ratio that
moves with the corner, the divider's 85 uA drops 4 mV across the 50 ohm reference source, and the switches' charge at
release pulls VCM down. A 9u PMOS at the top and a stacked 2 x 8u NMOS at the bottom bring VCM within 0.9% at
release at tt, ss_cold and ff_hot. At ff with 1.08 V and 70 C it is 1.57% off at release and within 1% 476 ns later.

**The precharge's own switches set VCM at the ff, 1.08 V, 70 C crossing.** With the divider's ends switched, VCM at
release is 0.3 VREF plus 0.7 I R_n less 0.3 I (R_p + 50 ohm), and the bottom stack's R_n rises as VDDA falls while the
top PMOS sees VREF on its gate in every case. A probe at that crossing read 203 ohm for the stack and 244 ohm for the
PMOS, which gives the 4.6 mV (1.57%) seen. The attempts, each by `make crossings`'s bias bench at all eight corners:

| Precharge | VCM at release | Result |
|---|---|---|
| 9u PMOS, 2 x 8u NMOS, VCM on the divider's tap | -0.19% to +1.57% | misses at ff, 1.08 V, 70 C |
| switches four times wider | -0.28% at tt before release | the release kick moves VCM 1.5% down at tt, and VCM is still out of band 4.2 us after release at seven corners |
| four times wider, VCM behind a 4u NMOS tap switch that opens one inverter before the divider releases | -0.86% to +0.10% | met, but ss_cold leaves 0.14% of margin |
| the same with an 8u tap (kept) | -0.62% to +0.29% | met at every corner, within 1% by 273 ns at ss_cold against the release at 300 ns |

The tap now isolates VCM before the divider switches move, so their charge stays in the floating divider. The
tap's own kick moves VCM by -0.2% at tt. VCM at release is now a little low at the slow corners, because the
precharge settles with a time constant of about 34 ns behind the decoupling capacitors.

**The noise bench read wrong at first.** KLU gives wrong .noise results, so the bench uses the sparse solver. The
rppd check first read 4.3 times 4kT/R because of the resistor's flicker noise at 1 kHz, and now reads the density
between 1 and 10 MHz. The output latch has no defined state at an operating point with LATCH low, and a 1 kohm
pull-down holds it decided.

**A wire drawn through a pin connects to it in xschem.** The first bias bank drawing ran the VBP wire through a
diode's source and body pins and shorted VBP to VDDA, which xschem reported only by its exit code. Each wire now ends
on pins or on other wires' ends, and each netlist was compared device by device with the one that was sized.

**The comparator repeated a large decision.** A decision on about 290 mV at the top plates, such as the MSB trial of
an input near half of full scale, made the next small residue come out the same way. On the drawn sixth layout the
converter on the extracted comparator read inputs beside the second trial level 3.3 LSB off at tt and 6.7 LSB off at
ss_cold (`convert_trial_level` on the circuits of 650fcae). There were two causes. The preamp's outputs saturate and
its cross-coupled loads recover with a time constant of about 2.3 ns, so the last decision was still on them at the
next LATCH edge. And the chopper's stacked NMOS switches, 0.15 um fingers sized for leakage, let the preamp's gates
follow a DAC step with a time constant of about 1.7 ns at ss_cold, where the top plates sit near 0.3 V and the
switches have little gate drive. The preamp's outputs are now shorted by an equalizer from LATCH falling until a
delay chain releases it once the DAC and the gates have settled, 3.9 ns later at tt and 5.3 ns at ss_cold in a deck
of the chain alone with the drawn cell's wire loads, and the chopper's NMOS switches are eight times as wide. The attempts, each judged by the `memory` bench (threshold shift
after a decision 256 LSB the other way, in LSB at the pins, the DAC's codes 1.5 ns after each CLK edge):

| Comparator | tt | ss_cold, 0 C | ss_cold, 70 C | ff_hot |
|---|---|---|---|---|
| sixth layout, extracted | see below | see below | | |
| equalizer, chopper as before, schematic | 1.83 | more than 8 | | |
| equalizer, chopper twice as wide, schematic | | more than 8 | | |
| equalizer, chopper four times as wide, schematic | 0.05 | 0.67 | | |
| the same with the neutralization capacitors halved | | 0.44 | | |
| the same without them | 0.00 | 0.27 | 0.02 | -0.02 |
| six times as wide, without them, extracted | -0.02 | 0.03 | -0.02 | -0.05 |
| eight times as wide, with them (kept), extracted | -0.02 | 0.02 | -0.02 | -0.05 |

Without the neutralization capacitors the input capacitance rose from about 100 fF to 344 fF, the attenuation from
pin to top plate fell from 0.58 to 0.48, and the noise at the pins rose to 0.331 mV fast and 0.290 mV slow at tt, so
the wider switch with the capacitors was kept. It gives 0.246 and 0.218 mV (`comparator_noise` at tt). With the
first chopper, the converter at ss_cold still had 20 mV on the gates when the equalizer released, and the preamp's
outputs started 200 mV off. The delay chain's first sizing, L = 4 um and 3 um, took over 8.6 ns on the drawn layout,
whose wiring put 22 fF on its first node, so the equalizer was still on when LATCH rose and every decision at
ss_cold came out wrong. The chain is now L = 2 um and 1.5 um. At ff_hot the held charge itself differs slightly
between the two cases, and the comparator's own shift, read from the top plates, is -0.03 LSB.

## Benches

**The residue after the last decision carries the chopper's crossing.** The last decision of the first conversion
and the chopper's crossing come on the same edge, and the preamp's gate charge then moves the top plates by about
14% of the residue. The offset and agreement benches read each held value from the DAC's trial code and the top
plates while LATCH is low before the last decision.

**An offset row on the word itself cannot be judged.** With the chopper working, the word near zero came out the
same in every mismatch sample, and signoff refuses a row whose figure does not move with mismatch. The word's offset
is printed beside the residue offset, without a row.

**A fast start made the mode-change measurement see two MODE edges.** MODE rises with the supply ramp in the fast to
slow case. The measurement counts only MODE edges after the supply has come up.

**The switch bench's settling check voided its sf run.** A leak of under 1 pA drifted by 0.12 pA between the two
halves of its window, over the 0.1 pA floor. The floor is now 0.5 pA, 2.5% of the 20 pA aim.

**A longer step limit in the offset bench moved one sample by 0.4 LSB.** With the print step of 0.2 ns as its
limit, about a third of the bench's 7,658 time points fall in the 330 ns of reset and tracking before the sampling
edge. A limit of 1 ns cut mismatch sample 1 from 28,802 to 24,131 Newton iterations, but sample 21 stopped 14 ns into
the supply ramp with "timestep too small" at the P switch's BUS well diode. With 0.5 ns all 30 samples ran, in 1,936
CPU seconds against 2,189 at 0.2 ns. Against the 0.2 ns run, 27 samples stayed within 0.002 LSB and samples 7 and
10 within 0.013 LSB, but sample 18 went from +0.189 to -0.212 LSB. Its first decision, on an input 0.3 LSB above
zero, went the other way, so the DAC took another trial path (first-phase code 510 against 512, attenuation 0.57783
against 0.57979) and the residue offset of the first phase moved by 0.58 LSB. The row's 3 sigma range went from
-0.564 to +0.647 LSB to -0.586 to +0.644 LSB. The bench keeps 0.2 ns, because a sample's figure then depends on its
step history.

**Longer step limits save little in the DC benches.** In convert_fast a limit of 1 ns against 0.2 ns saved under 1%
(955 against 961 CPU seconds over tt, ss_cold and ff_hot), kept every word and moved power by up to 0.18 uW. In
convert_slow a limit of 40 ns against 10 ns saved 4% at tt, and d_cosim then stopped the run with "time reversal"
errors. Both benches keep their limits, because their time points gather at the clock edges.

**CPU seconds depend on the machine's load.** Mismatch samples 1 to 4 of the offset bench took 94 to 114 s each in
one run and 65 to 72 s in another of the same deck. CPU figures are therefore compared only between runs made side
by side or by ngspice's iteration counts. The runs above used `signoff sim` or ngspice alone, two runs at a time.

**The decision sweep found no decision 30 uV past its threshold.** Its bisection took each trial after a decision
just below it, and resolved the threshold to 0.19 mV, while each delay run follows a decision 5 mV the other way. The
preamp remembers that decision by about 0.15 mV at tt, so the smallest overdrives fell on the wrong side. Each
trial now follows a decision 5 mV below it, as the delay runs do, and the bisection takes 12 steps to 6 uV.

**The code density put up to 4.2 LSB of INL on one mismatch sample.** Near either end of the range one chopped
conversion sits at its end code while the other still moves, so the word steps by one where it should step by two,
and the first and last four codes read two LSB wide. The end-point line through them tilted every INL figure. The
model's code density now leaves out eight codes at each end, more than the chopped codes' largest offset.

**The memory bench's VCM started at the wrong level.** Its first form started VCM at 0.3 VREF by `.ic` and ran
with `uic`, which left the decoupling capacitors at 0 V, so the top plates sat near 0.05 V and the bench read
almost no memory at ss_cold where the converter failed. A kit switch now holds VCM at its level through the supply
ramp and opens before tracking starts. The bias bank's divider can then pull VCM by a few percent over the run (4.8% at
tt in a trial of the comparator bench), because its own nodes were never precharged, which moves the common mode
and not the threshold shift.

**The comparator bench's operating point failed with the equalizer.** At ss_cold every stepping method failed and the
transient fallback left VCM at 0.12 V, where the -100 mV cases held their inputs at 20 mV and decided in 3.0 ns. A
separate `op` before the transient leaves a start from which the transient's own operating point converges by
dynamic gmin stepping, and the bench now prints VCM at the start and fails a run whose VCM is more than 2% off. The
noise deck needed `.nodeset` on the delay chain's nodes for the same reason. The drawn cell's inner nets cannot be
named in a `.nodeset` of the extracted run, because signoff renames them.

**The logic bench's hang check missed a reset shorter than a cycle.** It counted cycles with START high since the
last DONE and restarted only when it saw RST_N low at a rising edge, so a random reset pulse between two edges
restarted the logic but not the count, and the 27 cycles from that reset to the next DONE were added to the cycles
before it. With one cycle of tracking the random sequence first met that case (the CI run of 0172131, one failure).
A falling RST_N now restarts the count.

**The model's sine testbench counted a sampling instant at reset.** With SAMPLE_TOP reset to 0, its change from
unknown to 0 at the start is a falling edge in Verilog, and the testbench paired two instants with the first word.
It now counts falling edges only after RST_N has risen.

## Comparator layout

**The first extracted comparator decided the same way in both chop phases.** Every net had one Metal3 track in
netlist order, so the halves of each differential net had different neighbours, and `latch_b` coupled 6 fF onto
one preamp output and almost none onto the other. The halves of each pair now lie on adjacent tracks with a ground
track after each pair and the same span, the chopper row is drawn as its own mirror image, and the stubs of both
halves run to the pair's outer track, so the control couplings agree within 0.001 fF.

**The kit's Magic generator gives Metal1 spacing errors under 0.3 um fingers.** It draws the poly contact 0.135 um
from the widened contact diffusion. The script passes `gate_to_polycont 0.27` for such fingers.

**Two capacitor plate drops landed on one x and shorted VSSA to a preamp output.** A drop now stays clear of the
drops already placed.

**The -100 mV cases of the fourth layout decided wrong because the bench's VCM was wrong.** At ss_cold and 0 C
the deck's operating point failed gmin and source stepping at the bias bank's divider, and ngspice's transient
fallback left VCM at 0.12 V instead of 0.30 V, because the 12 pF on VCM cannot charge through the divider in that
time. The -100 mV cases then held their inputs at 13 mV, where the input pair has about 40 mV from source to drain
and the preamp's gain is below one. A copy of the same deck with two cases converged by gmin stepping, put VCM at
0.30 V and decided the -100 mV case right in 3.0 to 4.3 ns. The bench now sets VCM's start by `.nodeset`, with
which the ss_cold runs converge by dynamic gmin stepping alone. A check that gave no figure when VCM strayed more than
2% from 0.3 VREF was taken out again, because with the planted latch_tail_gate fault the operating point still falls
back to VCM at 0.12 V and the fault's run then gave no value (CI run of b9a6a81). With the tapped precharge and that start, the schematic decides in 1.99 ns at ss_cold and
0 C (`signoff sim signoff/cluvik.toml comparator --corner ss_cold` on the merge of the sixth layout).

**The fourth layout's other misses came from the chopper drive and the StrongARM.** Copies of the ss_cold deck at
0 C with VCM right and the wiring of chosen nets removed show it. Without the wiring of the chopper's control nets
every decision came right in 2.8 to 3.7 ns. Without the StrongARM's wiring (decision and internal nodes, tail,
`latch_b`) the decisions that came right took 0.8 to 1.1 ns, and without both every decision took 0.8 to 1.0 ns,
with the preamp outputs still carrying their 53 fF. The direct switches came on 5 ns after CHOP, so at the next
LATCH edge the +100 mV gates had only just crossed and the preamp still showed the previous phase. The decision nets
alone cost about 1.7 ns, because the StrongARM charges its internal nodes from a weakly driven input pair.

**The extracted comparator met its decision time at the sixth attempt.** Every attempt below is DRC clean and LVS
matched, judged by `signoff run signoff/comparator.toml`. The fifth and sixth change the circuit as described under
Comparator and bias bank, and the sixth is the circuit and layout of commit 6500dd4:

| Attempt | Wiring on the preamp outputs, gates, decision nets (fF) | Result at ss_cold |
|---|---|---|
| one strip with a shared Metal3 channel | 121, 82, 42 | wrong decisions at VCM + 100 mV, others 5.9 to 7.5 ns |
| sensitive tracks spaced, loads in 8-finger units, chopper drives shielded | 71, 38, 46 | only two decisions right, 3.7 and 4.2 ns |
| chopper drivers four times stronger, without L = 0.5 um delay stages | 71, 38, 46 | direct switches on 2.2 ns after CHOP instead of 5.4 ns, still wrong decisions |
| StrongARM pairs over the preamp loads, preamp nets joined on Metal3 over the top row | 53, 35, 40 | +100 mV cases right in 3.5 to 4.5 ns at 0 C, -100 mV cases wrong at the fallback's VCM; 11,619 um2 |
| three sections with their own channels, chopper drivers beside their switches, tail halves beside the input pair, a stronger chopper drive and StrongARM and 10 fF output capacitors | 60, 34, 30 | every case right, 2.30 ns at 0 C and 1.56 ns at 70 C; 8,039 um2 |
| the fifth with the chopper drive and its delay stages twice as strong again (kept) | 60, 34, 30 | every case right, 2.19 ns at 0 C and 1.50 ns at 70 C; 8,300 um2 |

The sections are the chopper with its drivers, the preamp, and the StrongARM with the output latch. Each has its own
channel of 47, 24 and 37 tracks, so that a stub crosses only its own section's tracks, and the nets that pass
between sections keep one track at the same height in each channel. The supply tracks of neighbouring sections are
joined by Metal2 jogs in the gaps. The schematic's wire estimates now carry each net's extracted total, and with them
the schematic decides in 0.52 ns at tt and in 2.00 ns at ss_cold and 0 C with VCM right. The bench's own run at
ss_cold and 0 C fell back to the transient operating point and gave 2.72 ns at a VCM of 0.12 V.

The margin is in the chopper's settling, not in the StrongARM's delay. Copies of the sixth attempt's deck at 0 C
with every wiring capacitance 20% larger decide right in 2.75 ns, where the fifth attempt decided a +100 mV case
wrong, and with 50% more the sixth decides one wrong as well. At +100 mV the gates are driven through the stacked
switches, sized for leakage, and cross zero 5 to 6 ns after CHOP, so the preamp output has crossed only
just before the next LATCH edge. The StrongARM's nets still carry 22 to 44 fF, mostly on stubs across a channel
of 37 tracks, and packing tracks by their reach rather than by section would shorten that channel.

**The converter on the extracted comparator loses half an LSB.** One `convert_fast` run at tt with the comparator's
layout key in the converter's configuration gave -0.83, -1.17, -0.33 and +0.83 LSB at the four inputs (1.17 LSB
against 0.67 LSB with the lumped wiring) and 130.0 uW, and took 476 s against about 360 s. The extracted netlist's
coupling capacitances, which the lumped estimate puts to ground, are the first suspect. The converter's benches
therefore still simulate the schematic with the lumped wiring.

## Model

**The offset bench's warm-up changed nothing but its run time.** With no warm-up, mismatch samples 1 to 4 gave
residue offsets within 0.007 LSB of the runs with one warm-up (-0.322, -0.159, +0.081 and -0.010 LSB against
-0.322, -0.156, +0.087 and -0.015), in 73 s a sample against 127 s, on the circuits of 75de2fe. The bench now
converts its one sample straight after reset. The DC benches likewise keep one warm-up of the two: convert_fast at
tt and convert_slow at ss_cold gave the same four words and the same power within 0.002 uW with one warm-up as with
two, on the circuits of 8724b6b. A larger time-step limit (1 ns against 0.2 ns) changed no word and
saved under 10%, so it was left at 0.2 ns.

**The input path's ramp delay is not its time constant.** The model's input-path deck measured 2.38 ns from the
source to the MSB bottom plate at the SAMPLE_TOP edge during a ramp, but a 40 mV step settles with a time constant of
0.66 ns at tt, flat within 1% from 0 to 1 V. The rest of the ramp delay is the time that the top plates take to open
as SAMPLE_TOP falls. The model therefore takes its sampled capacitance from the step (0.57 pF with 1 kohm and 144.5
ohm), and samples at its own SAMPLE_TOP edge.

**The noise deck failed on six of eight mismatch samples.** The comparator's preamp has cross-coupled loads and a DC
gain near 800, so a sample's offset pushes it off balance at the operating point that .noise holds, and a noise or
gain figure came out negative. The model bench runs the noise deck on the corner's devices without mismatch, and
takes the offset and delay of each sample from its own comparator deck.

**A decision 0.1 mV beyond the threshold was sometimes no decision.** The comparator deck's bisection resolves the
threshold to 0.19 mV, so a probe 0.1 mV above it could lie below the true threshold (mismatch sample 3). The deck now
takes the regeneration time constant from the delays at 1 and 10 mV.

**The sine testbench centred its input on VCM.** The model's VCM (0.3 V) is the top plates' reset level, not the
input common mode, which is VREF/2. The testbench now centres the sine on VREF/2, where R_on is read.

**The model and the transistors differ by 1 LSB on two sine samples.** At tt the transistor words of the agreement
bench's samples at +0.56 and +0.83 of the amplitude lie 1.13 and 0.78 LSB above the ideal, while the model's four
words lie within 0.22 LSB of it, so model_agreement reads exactly its limit of 1 LSB. The path's time constant is flat over the range, so a
voltage-dependent sampled capacitance is not the cause. The input-dependent steps of GATE and BUS after the top plates
open, which the core couples to TOP through its 0.5 fF estimates, are the first suspect and are not in the model.

**The model's block decks ran longer than their figures need.** The comparator deck's threshold search reads only
the outcome of each run, so its 18 runs now take steps of up to 0.2 ns against 50 ps. Its two delay runs keep 50 ps,
because with 0.2 ns steps the regeneration time constant of mismatch sample 1 moved from 29.69 to 29.22 ps. The
input-path deck now stops at 770 ns, just after its last R_on probe, against 870 ns. All eight mismatch samples at tt
gave the same parameter files as before, and so the same model figures (`signoff sim` on the decks of d00554e and
61c4016). Run side by side on sample 1, the comparator deck took 12.2 CPU seconds against 18.3 and the input-path
deck 25.2 against 28.6, which saves about 9.5 s in each run of the model bench and of the agreement bench.

## Flow

**The DAC outputs leave the logic later than the plan's budget.** At the slow corner dac_n[6] arrives 1.54 ns after
its clock edge against the 0.6 ns that the plan allows for logic delay. Half a period still leaves 7.1 ns of slack,
and the DAC and preamp settle within the rest. The LATCH gate (CLK and the falling-edge enable) has no clock-gating
check in OpenSTA, which also refuses an output delay on the port that carries its own generated clock. From the
flow's reports the enable changes 0.19 ns (fast) and 0.45 ns (slow) after CLK has fallen at the gate, which no bench
checks.
