Design review
=============

The plan for Cluvik was reviewed before any design work, by reading and hand calculation against the
specification and the locked limits. A second reading of the plan added one more case. Each finding below has its
failing case, its severity, the fix that the design carries, and the test or run that covers it with its present
result. Results name the run that made them. **dev** is a ``signoff sim`` run of one bench on the schematic, whose
commit the README's block figures name, and **CI** is the sign-off run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 38

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR-1
     - An LSB half that samples the input against X reset to VCM drives X to about -0.4 V and 1.4 V at 0.9 of full
       scale, so junctions and the reset switch leak charge that the chopper cannot cancel.
     - fatal
     - Only the MSB half and one extra unit sample. X resets to XREF (VSSA on P, VREF on N) while the LSB half holds
       the first trial code, and the extra unit goes to XREF after sampling.
     - cdac bench, range of X over every slot including the first trial at +-0.9 of full scale: -0.041 to 1.047 V over the crossings (dev). fast_dc_error and slow_dc_error at every corner: 0.67 LSB (CI), met.
   * - DR-2
     - A termination at the wrong level shifts the transitions by 0.5 to 1 LSB, and a 10 fF wire load on X with the
       attenuation cap left at 32/31 unit makes every 32-code step about 0.5 LSB short.
     - serious
     - XREF fixes both levels, X carries a cparasitic load in the core, and the attenuation cap is sized against it,
       (32 + Cx/unit)/31 units.
     - cdac bench: the 511 to 512 transition within 0.009 LSB and every 32-code step between 0.984 and 1.011 LSB at tt, ss_cold, ff_hot and the crossings (dev); bit 9 is 0.75 LSB short from the estimated GATE and BUS coupling to TOP.
   * - DR-3
     - The input path lags the pin by about 1 to 2 ns, up to 6 LSB for a full-scale sine at 1.2 MHz, so a perfect
       converter fails the sine row against the pin's value at the SAMPLE_TOP edge.
     - fatal
     - The ideal is taken at the SAMPLE_TOP edge less the aperture delay. The agreement bench measures that delay on
       its own two warm-up samples, from the charge that the top plates froze, and uses it for the four measured
       samples. The sine runs at 15/32 of the sample rate with a phase that spreads the samples over the range.
     - agreement bench: sine_error 1.13 LSB at tt with an aperture delay of 1.83 ns measured at two zero crossings, and 1.89 ns from a second analog core sampling alone (CI), met.
   * - DR-4
     - With no VREF source impedance set, a trial's 0.3 pC droop on 5 pF through 1 kohm stays at about 6 LSB at the
       next LATCH edge.
     - serious
     - Benches feed VREF through 50 ohm, and each DAC half has 10 pF of decoupling.
     - convert benches print the largest VREF deviation at the LATCH edges: at most 0.41 mV, 0.21 LSB, at ss_cold in fast mode (CI).
   * - DR-5
     - With FAST reset to 0, the first fast samples convert on the slow bias or while VBP settles, and a bench with no
       warm-up counts them.
     - fatal
     - FAST and its synchronizer reset to 1. Every transistor bench starts with two warm-up samples (the offset
       bench with one).
     - Icarus reset check of the logic in its first cut (no output unknown after reset, FAST at 1); logic_reset row, no unknown output in 15930 checks (CI). agreement bench with two warm-ups: sine_error 1.13 LSB at tt (CI), met.
   * - DR-6
     - FAST taken only at the start of a sample leaves the third word after a change at slow cycle 23 on a settling
       VBP.
     - serious
     - FAST follows the synchronized MODE on every cycle. The bench switches MODE and CLK one cycle before a slow DONE.
     - mode_change row at every corner: 0 LSB at tt, ss_cold and ff_hot (CI), met.
   * - DR-7
     - Early trials in slow mode put up to 0.9 V between the top plates for microseconds, across the off chopper
       and reset switches, and lv switches at ff_hot leak more than the 120 pA that half an LSB allows.
     - serious
     - Each chopper and reset switch was to leak at most 20 pA at ff_hot with 0.5 V across. The first cut uses stacked
       minimum-length devices, because longer channels leak more in this kit.
     - switches bench at ff_hot: not met, the reset pair leaks 180.8 pA and each chopper switch pin draws 156.8 pA (dev); open as switch_leakage on the pending list. slow_dc_error at ff_hot: 0.67 LSB (CI), met.
   * - DR-8
     - A logic that samples the comparator on the edge that resets it reads every bit as 0 in silicon, while d_cosim
       still passes.
     - serious
     - An SR latch after the StrongARM holds each decision while LATCH is low.
     - comparator bench prints whether the outputs held through LATCH low: held at tt, ss_cold (0 and 70 C) and ff_hot (dev). setup_slack is pending with the flow.
   * - DR-9
     - At ff_hot with VIN at 1.05 V the boosted gate reaches about 2.3 V, and a cascoded pull-down sees about 1.4 V,
       1.7 V with the input at VDDA.
     - serious
     - The gate pull-down is a stack whose upper device is gated by the boost capacitor's top plate, fed through a
       current limit, and the switch sits in an isolated p-well tied to the capacitor's bottom plate.
     - input_path bench at ff_hot, largest voltage across any two terminals over a whole sample: 1.470 V with the input at 1.05 V, on C-DAC driver pulldowns, with the main, bus and follow switches at most 1.35 V, and 1.470 V with the input at VDDA (dev); open as ``bootstrap_stress``.
   * - DR-10
     - A PMOS pair with a low VCM puts the top plates near -0.12 V at 0.9 of full scale, where the switches leak.
     - serious
     - VCM is 0.3 VREF and a fixed 16-unit capacitor on each top plate shrinks the first-trial swing to about +-0.3 V,
       with the gain left exact.
     - decision_time at ss_cold at VCM +- 100 mV: 1.02 ns (0 C) and 0.69 ns (70 C) on the schematic (CI), under 3 ns. The DC rows at every corner: 0.67 LSB (CI), met.
   * - DR-11
     - The offset bench with eight inputs made most of the CPU time, and a slow run capped at TSTEP took over a
       million steps.
     - serious
     - One warm-up and four inputs in the offset bench, a 10 ns step ceiling in slow decks, and xtrtol=7 so that the
       XSPICE devices do not cut every step.
     - CPU time of each bench in the README and of the CI run: the CI run of cb9ab91 took 24 minutes on 8 cores and 148 CPU minutes, 68 of them in the 30 offset samples, which now convert one warm-up and one sample each.
   * - DR-12
     - Drive at ss, 1.08 V and 70 C is about 1.8 times weaker than at tt, and extraction adds 10 to 15%.
     - serious
     - The comparator is sized at ss, 1.08 V and 70 C at the worst common mode.
     - comparator bench at tt and the decision_time row at ss_cold, 0 and 70 C: 0.52 ns at tt and 1.99 ns (0 C) and
       1.24 ns (70 C) at ss_cold on the schematic (dev), and 2.19 ns (0 C) and 1.50 ns (70 C) on the extracted layout (`signoff run signoff/comparator.toml` on 2fbbd39), met.
   * - DR-13
     - A common-mode step between multiplexed channels disturbs VCM.
     - minor
     - VCM has 12 pF of decoupling, and the comparator is checked at VCM +- 100 mV.
     - comparator bench: decision in 0.52 ns at tt and 1.99 ns (0 C) and 1.24 ns (70 C) at ss_cold on the schematic
       (dev), and 2.19 ns (0 C) and 1.50 ns (70 C) on the extracted layout (`signoff run signoff/comparator.toml` on 2fbbd39), under 3 ns.
   * - DR-14
     - Near either end of the range one of the two codes clips, so the chop does not cancel there.
     - minor
     - None needed, because the DC rows stop at 0.9 of full scale. The README says so.
     - README.
   * - DR-15
     - adc_bridge passes an unknown between its thresholds.
     - minor
     - The logic reads any comparator output that is not a clean 1 as 0.
     - Icarus check of the logic in its first cut with the comparator at x and z (word 1023, no unknown output); logic_bench
       row, no failed check over 2077 words (CI).
   * - DR-16
     - START had no synchronizer, and RST_N is not in the specification's pin list.
     - minor
     - START passes two flops like MODE. RST_N stays, listed as the one added pin.
     - Icarus check of the logic in its first cut with START asynchronous to CLK; logic_bench row, no failed check over 2077
       words (CI).
   * - DR-17
     - The chopper crosses with the comparator offset across the top plates, and the preamp's gate charge carries a
       few percent of it.
     - minor
     - About 0.1 LSB was added to the offset budget.
     - offset row, 30 mismatch samples at tt: 3 sigma about the mean from -0.58 to +0.66 LSB, a sigma of 0.21 LSB, against a code sigma of 1.5 and 1.3 LSB for either conversion alone (CI), met.
   * - R2-1
     - The decision-time row is of kind models and its bench simulates the schematic, so a comparator at 2.7 ns on the
       schematic and 3.4 ns after extraction would pass against the 3 ns limit, and nothing checks the comparator's
       DRC and LVS.
     - serious
     - The comparator gets a configuration of kind analog of its own, with DRC, LVS and the decision_time row on the
       extracted netlist, keeping bias_bank as the schematic driver. Until it is drawn, the row stays on the pending
       list.
     - ``signoff/comparator.toml``: DRC clean, LVS matched and decision_time met on the extracted netlist at the
       sixth layout attempt, 2.19 ns at 0 C and 1.50 ns at 70 C (`signoff run signoff/comparator.toml` on 2fbbd39). The converter's benches still simulate the
       schematic with the extracted wiring lumped, open as ``comparator_layout_in_converter``.
   * - R3-1
     - The C-DAC's bus switches were transmission gates with fixed gates, whose R_on rose to 9.3 kohm near
       mid-supply at ss_cold, so a moving input lost about 11 dB of SNDR and the sine at ss_cold lost its fit.
     - fatal
     - NMOS bus switches in isolated p-wells tied to BUS, gated by the bootstrapped GATE, which the bootstrap switch
       brings out. BUS is held at VSSA outside SAMPLE.
     - input_path bench, R_on of the whole path at 0 to 1 V: 141.6 to 147.4 ohm at tt, 173.7 to 185.0 ohm at
       ss_cold, 137.8 to 141.4 ohm at ff_hot, within +-3.2% of the mean (dev), met. Sine at ss_cold: see the README.
   * - R3-2
     - The isolated well of the upper bootstrap device rose to 2.38 V, 1.06 V above VDDA, with no well terminal
       or junction in the netlist.
     - serious
     - Every isolated p-well is drawn with the kit's isolation box, which carries both junctions, and no well sits
       on a node that rises above VDDA.
     - input_path bench at ff_hot, wells against VDDA: the BUS and bottom-plate wells at most 1.3 mV above VDDA, the
       slow node's well 25 mV on switching edges (dev).
   * - R3-3
     - The comparator's noise was 0.69 to 0.84 mV rms per decision at the top plates, about 1.7 times that at the
       input, which leaves no margin for the slow stretch row.
     - serious
     - Tail of 80 uA fast and 3.6 uA slow, a wider pair with a 25 fF load on each output, a stronger cross-coupled
       load and neutralization capacitors that lower the input capacitance.
     - comparator_noise bench at tt, estimate from .noise: 0.397 mV fast and 0.265 mV slow at the input pins,
       attenuation 0.601 and 0.607 (dev), met.
   * - R3-4
     - The comparator could not be drawn common-centroid: odd finger counts, single-finger latch pairs, loads with
       no common unit, and a tail whose unit differed from its diode's.
     - serious
     - Every matched group is an even number of equal fingers, and the tail is 80 fingers of the 1u/0.5u unit of
       the bias bank's diodes.
     - comparator layout, DRC and LVS in ``signoff/comparator.toml`` (CI).
   * - R3-5
     - The mode_change bench judged the third fast word against the sixth of the same run, so FAST held low gave
       1536 against an ideal of 1330 and still 0 LSB.
     - serious
     - The settled word, the mean of the fifth and sixth, is also held against the input's ideal word by the row
       mode_change_settled, and three more cases run by ``make mode-cases``.
     - mode_change and mode_change_settled at every corner (CI); ``make mode-cases`` at tt (README); tests with every
       word wrong by the same amount and with words missing.
   * - R3-6
     - The DC rows sat at code centres, so 0 LSB meant only an error under half an LSB, and a converter that stopped
       after its first word still met them.
     - serious
     - The inputs sit a third of an LSB off the code centres, and the measurement fails unless it gets the four
       words that the bench gives.
     - fast_dc_error and slow_dc_error at every corner (CI); tests of a converter that stops early.
   * - R3-7
     - The aperture delay came from warm-up samples near the sine's peaks, nothing compared the two delays, and the
       fit failed at ss_cold.
     - serious
     - See R4-4.
     - agreement bench.
   * - R3-8
     - Power counted the IBIAS pin's share, which VDDA already carries, 0.91 uW of the 4.78 uW slow figure.
     - moderate
     - Power is VDDA and VREF only, and the IBIAS pin's share is printed apart as ibias_pin_uw.
     - power_slow and power_fast (CI); a test of the power's terms.
   * - R3-9
     - Every bench set VCM and VBP with initial conditions, hiding a VCM start-up of 100 to 140 us.
     - moderate
     - The bias bank precharges VCM from a switched divider behind a tap switch while RST_N is low, and the
       converter benches hold RST_N low for 200 ns after the reference is up, with no initial condition. The supplies ramp from zero under reset,
       so the operating point is the trivial one and ngspice's log shows no stepping.
     - bias bench from power-up at tt, ss_cold, ff_hot and the five crossings (``make crossings``'s bias bench on
       cc58f45): VCM -0.62% to +0.29% from final at release and within 1% by 273 ns, VBP within 1% by 239 ns.
   * - R3-10
     - The offset's per-sample values came in 0.125 LSB steps from the codes, and the input-path bench used an ideal
       resistor and a fixed source for the reset path and VCM.
     - moderate
     - The offset is taken from the DAC's trial code and the top plates before each conversion's last decision,
       with the attenuation read across the second trial's step, from one warm-up and one input 0.3 LSB above zero.
       The input-path bench uses the C-DAC's own reset switches and the bias bank's VCM.
     - offset row, 30 mismatch samples at tt (CI).
   * - R3-11
     - Chopper and reset-switch leakage exceeded 20 pA at ff with low supply and hot, and the switch bench's own
       settling check voided its sf run.
     - minor
     - The settling floor is 0.5 pA. The leakage could not be brought to 20 pA without breaking the reset's
       settling or the noise limit, after four reset and three chopper sizings.
     - ``make crossings``: see the README; open as ``switch_leakage``.
   * - R4-1
     - At the start of tracking GATE rose near 2.3 V while a bottom plate still held 0 V, putting 1.8 to 2.3 V
       across the main and bus switches.
     - serious
     - BUS resets to VSSA outside SAMPLE, GATE is lifted about VDDA above BUS, and the main and bus switches sit in
       wells tied to BUS.
     - input_path bench at ff_hot, each device's peak over a whole sample from plates at 0 and at VREF: main, bus and
       follow switches at most 1.35 V; 1.470 V on C-DAC driver pulldowns (dev); open as ``bootstrap_stress``.
   * - R4-2
     - After TOP opens, GATE and BUS step by an input-dependent amount, and 1.4 fF to TOP moves the held sample by
       1 LSB.
     - serious
     - GATE and BUS are to be routed away from TOP, and the core netlist carries 0.5 fF from each to its own TOP,
       equal on P and N.
     - fast_dc_error and slow_dc_error at every corner, which include it (CI).
   * - R4-3
     - The noise budget took 0.4 mV at the top plates and left out the factor from top plate to input.
     - serious
     - Noise is specified and measured at the input pins, through the attenuation measured on the C-DAC.
     - comparator_noise bench (dev, see R3-3).
   * - R4-4
     - A 0.2 ns check between delays from the two warm-up words fails correct converters, because the words carry
       quantization and DC error.
     - serious
     - The delay comes from the held values of one rising and one falling zero crossing after the warm-ups, as
       their mean, with the DC error printed, and a second analog core with the same loads, sampling alone at the
       nominal edges, gives the path's own delay. The bench fails when the two differ by more than 0.2 ns.
     - agreement bench at tt (CI); tests of an agreeing and a disagreeing pair and of a DC error.
   * - R4-5
     - The plan judged the third fast word against the ideal word instead of its settled value.
     - serious
     - The locked figure is the third word against the mean of the fifth and sixth, and mode_change_settled holds
       the settled word against the ideal.
     - mode_change and mode_change_settled at every corner (CI).
   * - R5-1
     - A decision about 290 mV one way made the next small residue repeat it, so inputs beside the second trial
       level read 3.3 LSB off at tt and 6.7 LSB at ss_cold on the extracted comparator.
     - serious
     - An equalizer shorts the preamp outputs until the DAC and gates settle, and the chopper's NMOS switches are
       eight times wider.
     - trial_level_dc_error at every corner (CI); ``make memory`` (dev).
   * - R5-2
     - The documented front-end offset was the held charge alone, without each phase's comparator decisions.
     - moderate
     - The documents say what the figure is and give the words' own offset beside it.
     - offset row (CI).
   * - R5-3
     - SAMPLE was high under reset and while idle, so the first sample after reset met an empty boost capacitor and
       came out 11.7 LSB off at ss_cold.
     - serious
     - SAMPLE stays low under reset and while idle, and tracks a cycle and a half before each sampling edge.
     - first_word_fast and first_word_slow at every corner (CI).
   * - R5-4
     - A moving input's excursion before the first trial stayed on the preamp, so words a few LSB past mid-scale
       came out 3.9 LSB off at tt.
     - serious
     - The bottom plates leave the input in cycle 1.5, and LATCH rises once on the first trial in cycle 2, only
       to run the equalizer; that decision is dropped.
     - moving_error at every corner: 0.45 to 0.68 LSB (CI), met.
   * - R5-5
     - A step of nearly full scale kicked the top plates while their reset had one cycle, so a fast DC word came
       out 3.7 LSB off at ss_cold.
     - serious
     - Tracking starts on the falling edge that takes the sample before's last decision, so the reset has a cycle
       and a half.
     - step_error at every corner: 0.67 LSB (CI), and at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V
       and 0 and 70 C (dev), met.
