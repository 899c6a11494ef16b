# Cluvik

Cluvik is a 10-bit fully differential SAR ADC hard IP in IHP SG13G2 on 1.2 V sg13_lv devices, for the sensing
chip of a closed-loop implantable neurostimulator. One core converts at 100 kS/s in slow mode, for local field
potentials at the lowest power, and at 2.4 MS/s in fast mode, for action potentials. Only the preamplifier bias and
the clock rate differ between the modes.

Each sample is taken on the bottom plates of a split-capacitor C-DAC through bootstrapped switches and converted
twice. A chopper crosses the comparator's inputs for the second conversion and the logic inverts its decisions, so
the output word, the sum of the two 10-bit codes, carries no comparator offset.

```
 VINP --[1k]--> bootstrap_switch --BUSP, GATEP--> cdac (P) --TOPP--+
                                                                   +--> comparator --OUTP/OUTN--> sar_control --> D[10:0], DONE
 VINN --[1k]--> bootstrap_switch --BUSN, GATEN--> cdac (N) --TOPN--+    chopper, preamp,             |
                                                     ^   ^              StrongARM, SR latch          +--> SAMPLE_TOP, SAMPLE, LATCH,
 IBIAS ----> bias_bank --VBP-------------------------|---|------------> (tail bias)                       CHOP, FAST, DP[9:0], DN[9:0]
 VREF  ----> bias_bank --VCM (precharged in reset)---+   +--VREF (10 pF on each side)
```

GATE is the bootstrapped gate. It drives the main switch and every bus switch of its C-DAC half, so the whole path
from the pin to each sampled bottom plate is bootstrapped.

## Results

Every row below is judged on the schematic with estimated wire loads and comes from the run of `.ci/run` on a
clean clone of commit cb9ab91 (`signoff run signoff/cluvik.toml`), which ended SIGNOFF OPEN on both configurations
in 24 minutes on eight cores. No figure is yet from an extracted layout or from the model.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Fast mode DC error, four inputs across 90% of full scale, a third of an LSB off code centres | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Slow mode DC error, the same inputs | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Fast-mode sine at 1.125 MHz against the ideal at the effective sampling instant | at most 1.5 LSB | 1.13 LSB | tt | schematic |
| Front-end offset over both chop phases, 3 sigma of 30 mismatch samples | within +-2 LSB | -0.58 to +0.66 LSB | tt | schematic |
| Comparator decision time at 1 mV, fast bias | at most 3 ns | 1.02 ns (0 C), 0.69 ns (70 C) | ss_cold | schematic; the limit is for the extracted layout, which misses it |
| Slow-mode analog power, VDDA and VREF, 100 kS/s | at most 15 uW (stretch 8) | 6.62 uW | tt | schematic |
| Fast-mode analog power, VDDA and VREF, 2.4 MS/s | at most 400 uW | 116.3 uW | tt | schematic |
| Third fast word after a slow-to-fast change against the settled word | at most 1 LSB | 0 LSB | tt, ss_cold, ff_hot | schematic |
| Settled fast word against the ideal word (the project's own row) | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Fast-mode SNDR near 1.2 MHz | at least 55 dB | not built | | model |
| Slow-mode SNDR (stretch) | at least 59 dB | not built | | model |
| Model against transistors, four sine samples | at most 1 LSB | not built | | model |
| Logic bench, reset test, setup and hold slack, routing | 0 failures, 0 unknowns, slack at least 0, 0 violations | not built | | flow |

The chopper is what holds the offset row. The offset is taken from the DAC's trial code and the top-plate residue
before each conversion's last decision, so it is continuous. Over the 30 samples each conversion's code alone is
off by up to 3.2 LSB (sigma 1.5 and 1.3 LSB), while the residue offset averaged over both phases has a sigma of
0.21 LSB. The word's own offset, in half-LSB steps, lies between -0.3 and +0.7 LSB.

Power counts VDDA and VREF over whole samples after the warm-ups. The IBIAS pin hands 0.75 uW (fast) and 0.89 uW
(slow) to the bench's sink at tt, which is printed apart because VDDA already carries that current. Across the
corners the fast mode draws 100.5 uW at ss_cold to 132.2 uW at ff_hot, and the slow mode 5.85 to 7.74 uW. The
largest VREF deviation at a LATCH edge is 0.41 mV, at ss_cold in fast mode.

The input path lags the pin, so the sine row takes the ideal at the SAMPLE_TOP edge less the aperture delay, which
the agreement bench measures at a rising and a falling zero crossing: 1.83 ns at tt, with a mid-scale error of
0.07 LSB. A second analog core in the same bench, sampling alone at the nominal edges with the converter's loads,
gives 1.89 ns, and the bench fails when the two differ by more than 0.2 ns.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | Analog supply, 1.08 to 1.32 V, and ground |
| VDDD, VSSD | supply | Digital supply for the logic and its buffers, and ground |
| VINP, VINN | input | Differential input, each 0 to VREF around VREF/2 |
| VREF | input | 1.0 V reference |
| IBIAS | input | 1 uA sunk from the pin by the system |
| CLK | input | 24 times the sample rate: 57.6 MHz in fast mode, 2.4 MHz in slow mode |
| RST_N | input | Power-on reset, active low. Hold it low for at least 200 ns after VDDA and VREF are up, which precharges VCM, and for at least one CLK cycle |
| START | input | Taken on a rising CLK edge when idle. Held high, it converts back to back |
| MODE | input | High for fast mode, low for slow mode, changed together with CLK |
| D[10:0] | output | Sum of the two codes, 0 to 2046 in half-LSB steps, valid from DONE until the next DONE |
| DONE | output | High for one CLK cycle when a new word is on D |

RST_N is the one pin beyond the specification's list, because the logic needs a defined start and the bias bank
precharges VCM while it is low.
The ideal word is 1023 + 1024 (VINP - VINN)/VREF, and an error in LSB is (D - ideal)/2. One LSB is
2 VREF/1024 = 1.953 mV. Near either end of the range one of the two codes clips, so the chop no longer cancels
there, and the DC rows stop at 90% of full scale for that reason.

## Set-up

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, make,
Python 3 with pip) and the IHP SG13G2 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off
command, which judges every row. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`.

Run one fast-mode conversion of four DC inputs at typical:

    make convert

Pass the tests (the measurement code's own tests, then `signoff run` on each configuration):

    python3 -m pip install -r requirements.txt && make test

`.ci/run` does the same from a clean clone and prints `signoff/pending`.

## Block figures

These come from single-bench runs of `signoff sim`, all on the schematic with estimated wire loads. Each table
names the commit whose circuits it ran. The circuits have not changed since 74f4f31 except that the comparator's
wire estimates moved into `design/comparator_wire_loads.spice`.

Input path, `input_path` bench, commit 59683cc:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Path R_on at 0, 0.25, 0.5, 0.75 and 1.0 V (ohm) | 141.6 to 147.4 | 173.7 to 185.0 | 137.8 to 141.4 |
| Spread about the mean (aim +-10%) | +-2.0% | +-3.2% | +-1.3% |
| Source to MSB bottom plate delay at the SAMPLE_TOP edge (ns) | 2.40 | 2.61 | 3.00 |
| Boosted gate's droop over tracking (mV) | 0.39 | 0.28 | 0.67 |
| Largest voltage across any device, VIN 1.05 V and VIN at VDDA (V) | 1.371 | 1.271 | 1.470 |

The largest voltages sit on the C-DAC's driver pulldowns. The main, bus and follow switches stay at or below
1.35 V, and every isolated well stays within 25 mV of VDDA or below it.

C-DAC, `cdac` bench, commit 59683cc: the 511 to 512 transition is within 0.009 LSB of zero and every 32-code step
between 0.984 and 1.011 LSB at tt, ss_cold and ff_hot. Bit 9 is 0.74 to 0.76 LSB short, with the lower bits in
proportion, which is the gain error of the 0.5 fF estimates from GATE and from BUS to TOP.

Comparator, commit fe6580c (schematic):

| Figure | tt | ss_cold, 0 C | ss_cold, 70 C | ff_hot |
|---|---|---|---|---|
| Decision time at 1 mV, fast bias, VCM +-100 mV (ns) | 0.32 | 1.02 | 0.69 | 0.20 |

The `comparator_noise` bench estimates the noise per decision from .noise, because ngspice has no periodic noise
analysis. Referred to the input pins through the attenuation that it measures on the C-DAC (0.601 fast, 0.607 slow),
it gives 0.397 mV rms in fast mode and 0.265 mV rms in slow mode at tt, against 0.4 and 0.3 mV.

Bias bank, `bias` bench from power-up with no initial condition, commit fe6580c: VCM is within 0.9% of its final
value when RST_N rises 200 ns after the supplies, and within 1% by 176 to 241 ns after the start of the supply ramp
at tt, ss_cold and ff_hot. VBP settles within 1% in 138 to 158 ns after a change to fast mode and 26 to 34 ns after a
change to slow mode.

Switch leakage, `switches` bench at ff_hot with 0.5 V across: the top-plate reset pair leaks 173.5 pA (commit
59683cc) and each chopper switch pin draws 156 pA (commit fe6580c), against the plan's 20 pA. The slow DC row at
ff_hot, where it would show, is met. Both stay open on the pending list.

The comparator is drawn in Magic by `layout/comparator.tcl` (`make layout`). `signoff/comparator.toml` judges it on
its own: DRC shows no error and LVS matches, but the extracted comparator misses decision_time at ss_cold. Its
wiring carries 30 to 70 fF on the preamp, gate, decision and chopper control nets against the schematic's 3 to 5 fF,
and the chopper's minimum-size drivers then turn the direct switches on about 5.4 ns after CHOP falls. The
converter's benches therefore still simulate the comparator's schematic, which the pending list records.
![Comparator layout](doc/plots/comparator_layout.png)

## Corner crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges. The run below used
the circuits of 906d42f. ss_cold is ss at 1.08 V and 0 C.

| Crossing | Path R_on (ohm), spread | Largest device voltage (V) | Comparator decision (ns) | Reset and chopper leakage (pA) | VCM at release |
|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 173.7 to 185.0, +-3.2% | 1.271 | 1.02 (0 C), 0.69 (70 C) | 0.04 and 4.7 | +0.14% |
| ff, 1.08 V, 70 C | 174.4 to 182.2, +-2.2% | 1.220 | 0.33 (0 C), 0.30 (70 C) | 174 and 144 | +1.57% |
| ff, 1.32 V, 0 C | 120.2 to 123.5, +-1.4% | 1.482 | 0.20 (0 and 70 C) | 6.3 and 55 | +0.18% |
| sf, 1.2 V, 27 C | 144.8 to 151.1, +-2.2% | 1.373 | 0.32 | 0.9 and 32 | +0.41% |
| fs, 1.2 V, 27 C | 140.4 to 145.6, +-1.8% | 1.364 | 0.33 | 27 and 15 | -0.19% |
| ss, 1.08 V, 0 C, best-case passives | 177.9 to 190.7, +-3.6% | 1.271 | 1.04 (0 C), 0.71 (70 C) | bench did not converge | +0.55% |

The C-DAC bench gives the same picture at every crossing: 511 to 512 within 0.009 LSB and bit 9 0.73 to 0.76 LSB
short. The comparator ran at 0 and 70 C at the ss and ff crossings, as the decision_time row runs it, and at 27 C at sf and fs. Every miss is on the
pending list: leakage over 20 pA, device voltages over 1.32 V, VCM 1.57% off at release at ff, 1.08 V and 70 C, and
the switch bench's failed start at best-case passives.

## Further records

Mode changes, `make mode-cases` at tt on the circuits of 74f4f31, DC input a third of an LSB above the centre of
code 665:

| Case | Word under way | Third word against settled | Settled word against ideal |
|---|---|---|---|
| Fast to slow, one cycle before a fast DONE | 1332 | 0 LSB | 0.67 LSB |
| Slow to fast in the eleventh bit cycle | 1332 | 0 LSB | 0.67 LSB |
| Slow to fast while tracking | 1332 | 0 LSB | 0.67 LSB |

Every word stayed defined and DONE kept its 24-cycle rhythm in each case.

The sine at ss_cold, `make sine-ss-cold` on the circuits of 74f4f31, fails the bench's own delay check: the
converter's aperture delay is 3.00 ns and the input path alone gives 3.25 ns, 0.26 ns apart against 0.2 ns. Taken
with the converter's own delay, the four words lie within 0.79 LSB of the ideal.

## Benches

Each bench is a plain ngspice deck in `benches/`, fed through 1 kohm a side on the inputs, 50 ohm on VREF and a
1 uA sink on IBIAS, with every digital input through a kit buffer. Every converter bench runs the whole IP
(`design/cluvik.spice`, with the logic in Icarus through d_cosim). The supplies ramp up from zero under reset, so the
operating point is the trivial all-zero one and every flop and latch starts from the state that the ramp and the
reset leave. RST_N rises 200 ns after the reference, and no converter bench sets an initial condition. A `post`
script in `measure/` turns the waveforms into figures.

| Bench | What it runs | Rows | CPU per run |
|---|---|---|---|
| convert_fast | two warm-ups, then DC inputs a third of an LSB off the code centres near -0.9, -0.3, +0.3 and +0.9 of full scale, fast mode | fast_dc_error, power_fast | 438 to 461 s |
| convert_slow | the same inputs in slow mode | slow_dc_error, power_slow | 416 to 466 s |
| agreement | two warm-ups, two samples at zero crossings and four samples of a 1.125 MHz sine at 0.9 of full scale, beside a second analog core that samples alone | sine_error (model_agreement later) | 1007 s |
| offset | one warm-up and one sample 0.3 LSB above zero, with mismatch | offset | 122 to 185 s a sample, 30 samples |
| mode_change | one slow sample, MODE and CLK to fast one cycle before its DONE, six fast samples | mode_change, mode_change_settled | 352 to 384 s |
| comparator | comparator and bias bank at fast bias, 1 mV held on 640 fF at VCM +- 100 mV | decision_time | 25 to 31 s |
| comparator_noise | .noise of the comparator at its balance point in both modes, and the attenuation on the C-DAC | none | about 30 s |
| bias | bias bank from power-up, then FAST both ways | none | about 20 s |
| cdac | both DAC halves with their input path, each code's threshold residue and the range of X | none | about 300 s |
| input_path | bootstrapped switches and C-DAC halves: aperture delay, R_on, device stress, wells | none | about 330 s |
| switches | off leakage of the chopper and top-plate reset switches at 0.5 V | none | about 10 s |
| fast_to_slow, mid_conversion, while_tracking | further mode changes, run by `make mode-cases` | none | 300 to 700 s |

The CPU times are the wall times of the single-thread runs in the CI run of cb9ab91, eight at a time on eight
cores, and add up to 148 minutes, of which the offset bench's 30 samples take 68. The comparator's own
configuration adds about 2 minutes. Runs alone on the machine took about 280 s for a convert bench and 95 s for an
offset sample, so a machine with fewer, less loaded cores spends fewer CPU minutes.

`signoff run` leaves out the benches that no row uses. You run them with, for example,
`signoff sim signoff/cluvik.toml cdac --corner ff_hot`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | Leaf cells as xschem schematics, the analog core `cluvik_core.spice` and the IP level `cluvik.spice` with the logic's d_cosim view |
| layout/ | `comparator.tcl`, which draws the comparator in Magic, and the script of its picture |
| rtl/ | `sar_control.sv`, the SAR control and the only logic |
| benches/ | Plain ngspice decks, one for each bench, the mode-change cases and the corner crossings' configuration |
| measure/ | Python that turns a bench's waveforms into figures |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the logic's Icarus testbench and the planted faults |
| doc/ | The design review table, the design notes and the plots |
