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

**The VCM divider outlasted a fast bench.** Its time constant is about 10 us, against 2.6 us for a whole fast bench.
The benches start VCM at its value with an initial condition.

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
the off NMOS source sits only 50 mV above its gate, and the reset pair leaks 174 pA. On the chopper input, gate
tunnelling of the on switch's NMOS adds to the off stacks, 137 pA in all. A higher VCM or a narrower, taller stack
would meet it, against the preamp's headroom at ss_cold and the reset's settling. It stays open.

**Floating nodes made the leakage bench's operating point fail silently.** X with the reset off and the SR latch
both sat undefined. The bench gives them initial conditions and checks that VCM does not drift.

## Convergence

**A slow conversion at ss_cold stopped with "timestep too small".** It failed at one comparator decision, 21.7 us into
the run, while the same netlist passed that point with any small change of option. The options now add `itl4=50`,
which lets Newton iterate longer before the step is cut, and the same conversion at ss_cold then converted
exactly.

**Code 512 stands apart at ss_cold.** The threshold bench at ss_cold puts both code-512 slots 0.44 mV, 0.38 LSB,
above every other code, whose thresholds agree within 0.03 LSB, while at tt and ff_hot all agree within 0.04 LSB.
It was 0.46 LSB before the bus got its break-before-make, so the crowbar through BUS was not the cause.
Code 512 is the first trial, the one code with no DAC step after sampling, so something that every step moves at
ss_cold shifts the others. The DC rows at ss_cold convert exactly, but none of their inputs is near mid-scale. The
cause is not found yet, and the case stays open.

**A 1 Tohm shunt on every node stopped the comparator bench's operating point.** `rshunt=1e12` was tried first for
the failing slow conversion, but it made the comparator bench's operating point fail at ss_cold and 0 C in the CI
run. The options keep `itl4=50` alone, with which both pass.
