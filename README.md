# Cluvik

Cluvik is a 10-bit fully differential SAR ADC hard IP in IHP SG13G2 on 1.2 V sg13_lv devices, for the sensing
chip of a closed-loop implantable neurostimulator. One core converts at 100 kS/s in slow mode, for local field
potentials at the lowest power, and at 2.4 MS/s in fast mode, for action potentials. Only the preamplifier bias and
the clock rate differ between the modes.

Each sample is taken on the bottom plates of a split-capacitor C-DAC through bootstrapped switches and converted
twice. A chopper crosses the comparator's inputs for the second conversion and the logic inverts its decisions, so
the output word, the sum of the two 10-bit codes, carries no comparator offset. The comparator is a preamplifier
with a StrongARM latch and an SR latch. An equalizer shorts the preamplifier's outputs for a few nanoseconds after
each falling LATCH edge, so each decision starts from its own trial and not from the last one, and the logic raises
LATCH once on the first trial, only to run the equalizer, before the first decision of each sample.

```
 VINP --[1k]--> bootstrap_switch --BUSP, GATEP--> cdac (P) --TOPP--+
                                                                   +--> comparator --OUTP/OUTN--> sar_control --> D[10:0], DONE
 VINN --[1k]--> bootstrap_switch --BUSN, GATEN--> cdac (N) --TOPN--+    chopper, preamp,             |
                                                     ^   ^              equalizer, StrongARM,        +--> SAMPLE_TOP, SAMPLE, LATCH,
 IBIAS ----> bias_bank --VBP-------------------------|---|------------> SR latch (tail bias)              CHOP, FAST, DP[9:0], DN[9:0]
 VREF  ----> bias_bank --VCM (precharged in reset)---+   +--VREF (10 pF on each side)
```

GATE is the bootstrapped gate. It drives the main switch and every bus switch of its C-DAC half, so the whole path
from the pin to each sampled bottom plate is bootstrapped.

## Results

The rows below come from `signoff run` of `signoff/cluvik.toml` and `signoff/cluvik_drawn.toml` on commit 649c1d1,
which ended SIGNOFF PASS on both, and the comparator's own row from `signoff/comparator.toml` in the CI run of
02fcf06, whose comparator circuits and layout are those of 649c1d1. Every
transistor row of the converter is judged on the schematic with each comparator net's extracted wiring lumped to
ground, the comparator's own row on its extracted layout, and trial_level_dc_error on the whole converter with the
comparator's extracted netlist. The SNDR rows come from the real-number model, whose parameters the model bench
measures with short block decks at the same corner and mismatch sample.

| Row | Limit | Result | Corners | Source |
|---|---|---|---|---|
| Fast mode DC error, four inputs across 90% of full scale, a third of an LSB off code centres | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Slow mode DC error, the same inputs | at most 1.5 LSB | 0.67 LSB (tt, ss_cold), 1.17 LSB (ff_hot) | tt, ss_cold, ff_hot | schematic |
| First word after RST_N rises, fast and slow, DC input near -0.9 of full scale (the project's own rows) | at most 1.5 LSB | 0.33 LSB fast; 0.33 LSB slow (tt, ss_cold), 1.17 LSB slow (ff_hot) | tt, ss_cold, ff_hot | schematic |
| Fast-mode sine at 1.125 MHz against the ideal at the effective sampling instant, four samples | at most 1.5 LSB | 0.65 LSB | tt | schematic |
| Fast-mode DC inputs near +0.9 and -0.9 of full scale in turn, each after a step of about 0.9 of full scale (the project's own row) | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Fast-mode words of a moving input up to 9 LSB past mid-scale at a 1.2 MHz sine's slope, against their own held charge (the project's own row) | at most 1.5 LSB | 0.45 LSB (tt), 0.68 LSB (ss_cold), 0.45 LSB (ff_hot) | tt, ss_cold, ff_hot | schematic |
| Fast-mode DC inputs beside the second trial level (the project's own row) | at most 1.5 LSB | 0.83 LSB (tt), 0.67 LSB (ss_cold), 1.33 LSB (ff_hot) | tt, ss_cold, ff_hot | extracted comparator |
| Front-end offset of the held charge (trial code and top-plate residue of the first sample after reset, without the comparator's decisions), 3 sigma of 30 mismatch samples | within +-2 LSB | -0.76 to +0.71 LSB | tt | schematic |
| Comparator decision time at 1 mV, fast bias | at most 3 ns | 2.24 ns (0 C), 1.56 ns (70 C) | ss_cold | extracted layout |
| Slow-mode analog power, VDDA and VREF, 100 kS/s | at most 15 uW (stretch 8) | 7.64 uW | tt | schematic |
| Fast-mode analog power, VDDA and VREF, 2.4 MS/s | at most 400 uW | 138.7 uW | tt | schematic |
| Third fast word after a slow-to-fast change against the settled word | at most 1 LSB | 0 LSB | tt, ss_cold, ff_hot | schematic |
| Settled fast word against the ideal word (the project's own row) | at most 1.5 LSB | 0.67 LSB | tt, ss_cold, ff_hot | schematic |
| Fast-mode SNDR at 1.199 MHz, -0.5 dBFS, worst of 8 mismatch samples | at least 55 dB | 61.0 dB | tt | model |
| Slow-mode SNDR at 49.98 kHz, worst of 8 mismatch samples (stretch) | at least 59 dB | 61.0 dB | tt | model |
| Model with its noise off against the transistors, four sine samples | at most 1 LSB | 0 LSB | tt | model and schematic |
| Failed checks of the logic bench (2059 words, random MODE, START and RST_N) | 0 | 0 | none | Icarus |
| Unknown outputs after reset (15894 checks) | 0 | 0 | none | Icarus |
| Worst setup slack, slow corner, 5% derate, routed | at least 0 | 2.88 ns | flow's slow corner | OpenROAD |
| Worst hold slack, fast corner, 5% derate, routed | at least 0 | 0.124 ns | flow's fast corner | OpenROAD |
| Routing and antenna violations | 0 | 0 | none | OpenROAD |

The moving-input row judges each word against the word that its own held charge gives, so it leaves out the
sampling, which the sine row judges, and holds the first decision after sampling. That decision starts from an
equalized preamplifier, because the logic's LATCH pulse in cycle 2 only runs the equalizer on the first trial.

The offset row is the held charge alone: the DAC's trial code and the top-plate residue before each conversion's
last decision, averaged over both phases, so it is continuous and leaves out each phase's comparator decisions. Over
the 30 samples its mean is -0.02 LSB and its sigma 0.25 LSB. The words carry those decisions, and the offset that you
see in the words is larger. Over the same samples (one input 0.3 LSB above zero, words judged in half-LSB steps),
the words' own offset has a mean of -0.03 LSB and a sigma of 0.31 LSB, so mean +-3 sigma spans -0.98 to +0.91 LSB.
Budget the words' figure, not the held charge's, when you budget the offset.

Power counts VDDA and VREF over whole samples from the first DONE. The IBIAS pin hands 0.89 uW (slow) and 0.75 uW
(fast) to the bench's sink at tt, which is printed apart because VDDA already carries that current. Across the
corners the fast mode draws 118.3 uW at ss_cold to 160.8 uW at ff_hot, and the slow mode 6.65 to 9.15 uW.

`doc/datasheet.md` is the user guide: pins, operating conditions, the sequence, the mode change, start-up and the
electrical characteristics over the corners, with the model's spectra, DNL and INL. `doc/design_notes.md` keeps each
design failure with its cause and fix, and `doc/design_review.rst` the review's findings with their present results.

## Set-up

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, xschem, Magic, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, make, Python 3 with pip) and the IHP SG13G2 PDK under
`$PDK_ROOT`. You also need `signoff`, the project's sign-off command, which judges every row. Its last line decides:
only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the list in
`signoff/pending`.

Run one fast-mode conversion of four DC inputs at typical:

    make convert

Pass the tests (the measurement code's own tests, then `signoff run` on each configuration):

    python3 -m pip install -r requirements.txt && make test

`.ci/run` does the same from a clean clone and prints `signoff/pending`.

## Block figures

These come from single-bench runs of `signoff sim` on the schematic, with each comparator net's extracted wiring
lumped to ground, unless a figure says otherwise. Each names the commit whose circuits it ran. No circuit has changed
since 269df43; the commits after it changed the logic and the benches.

Input path, `input_path` bench, circuits of 56b16ca:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Path R_on at 0, 0.25, 0.5, 0.75 and 1.0 V (ohm) | 141.7 to 147.6 | 174.3 to 185.7 | 137.8 to 141.3 |
| Spread about the mean (aim +-10%) | +-2.0% | +-3.2% | +-1.3% |
| Source to MSB bottom plate delay at the SAMPLE_TOP edge (ns) | 2.38 | 1.85 | 2.98 |
| Largest voltage across any device, VIN 1.05 V and VIN at VDDA (V) | 1.235 | 1.127 | 1.350 |

At ff_hot, where VDDA itself is 1.32 V, edges overshoot the rails by 20 to 30 mV, so the largest voltage stays
above 1.32 V (the pending list has the attempts). Every isolated well stays below VDDA, and the boosted gate droops
by 0.67 mV over tracking at ff_hot.

C-DAC, `cdac` bench: at tt (circuits of 56b16ca) the 511 to 512 transition is at -0.007 LSB and every 32-code step
is 0.985 to 0.990 LSB. At ss_cold and the crossings (`make crossings` on 097fa40) the transition stays within
0.009 LSB and the steps within 0.982 to 0.997 LSB. Bit 9 is 0.69 to 0.76 LSB short, with the lower bits in
proportion, which is the gain error of the 0.5 fF estimates from GATE and from BUS to TOP.

Comparator, circuits of b2f88c0:

| Figure | tt | ss_cold, 0 C | ss_cold, 70 C | ff_hot, 0 C | ff_hot, 70 C |
|---|---|---|---|---|---|
| Decision time at 1 mV, fast bias, VCM +-100 mV, schematic, `comparator` (ns) | 0.54 (0 C), 0.50 (70 C) | 2.08 | 1.31 | 0.30 | 0.29 |
| Threshold shift after a decision 256 LSB the other way, extracted, `memory` on 269df43 (LSB) | -0.016 | +0.016 | -0.016 | | -0.047 |

The `memory` bench bisects the comparator's threshold on a small residue right after a decision about 290 mV the
other way at the top plates, with the drawn cell's extracted netlist, and you run it with `make memory`. It takes
about 12 CPU minutes a corner, so CI does not run it and no row holds it (the pending list says so).

The `comparator_noise` bench estimates the noise per decision from .noise, because ngspice has no periodic noise
analysis. Referred to the input pins through the attenuation that it measures on the C-DAC (0.580 fast, 0.585 slow),
it gives 0.246 mV rms in fast mode and 0.218 mV rms in slow mode at tt (circuits of 269df43), against 0.4 and 0.3 mV.
The comparator's input capacitance is about 100 fF in fast mode and 90 fF in slow mode.

Bias bank, `bias` bench from power-up with no initial condition: VCM is within 1% of its final value when RST_N
rises 200 ns after the supplies, at -0.62% to +0.29% over tt, ss_cold, ff_hot and the crossings, and within 1% by
187 to 273 ns after the start of the supply ramp (runs on cc58f45 and 097fa40). VBP settles within 1% in 138 to 159
ns after a change to fast mode and 26 to 35 ns after a change to slow mode.

Switch leakage, `switches` bench at ff_hot with 0.5 V across (circuits of 269df43): the top-plate reset pair leaks
180.8 pA and each chopper switch pin draws 1379 pA, against the plan's 20 pA. The chopper's NMOS switches are eight
times as wide as before, so that the preamp's gates follow a DAC step at ss_cold. Both stay open on the pending list.

The comparator is drawn in Magic by `layout/comparator.tcl` (`make layout`) in three sections, the chopper with its
drivers, the preamp with its equalizer and delay chain, and the StrongARM with the output latch, each with its own
wiring channel. `signoff/comparator.toml` judges it on its own extracted netlist, and in the CI run of 02fcf06 it
ended SIGNOFF PASS: DRC shows no error, LVS matches, the decision takes 2.24 ns at 0 C and 1.56 ns at 70 C at
ss_cold against 3 ns, and the cell covers 8,682 um2. The converter's locked rows simulate the comparator's schematic
with each net's extracted wiring lumped to ground. `signoff/cluvik_drawn.toml` runs the whole converter on the
extracted netlist for the DC inputs beside the second trial level (trial_level_dc_error), and `make moving-drawn`
runs the moving-input bench on it as a record: on the circuits and logic of 0172131 it gave 0.37 LSB at tt, with both
phases' held charge within 1.02 LSB of each other. `make step-drawn` runs the step bench on it, as the corner
crossings below say.

![Comparator layout](doc/plots/comparator_layout.png)

## Corner crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges. The run below used
the circuits of 097fa40, before the comparator's equalizer and wider chopper, with the switch bench on 1b7421f and
the device voltages from the input-path runs on the circuits of 56b16ca, before the bench checked its VCM. ss_cold
is ss at 1.08 V and 0 C.

| Crossing | Path R_on (ohm), spread | Largest device voltage (V) | Comparator decision, 0 and 70 C (ns) | Reset and chopper leakage (pA) | VCM at release |
|---|---|---|---|---|---|
| ss, 1.08 V, 0 C | 174.3 to 185.7, +-3.2% | 1.127 | 1.99, 1.24 | 0.03 and 4.7 | -0.62% |
| ff, 1.08 V, 70 C | 174.5 to 182.3, +-2.2% | not run | 0.48, 0.44 | 191.7 and 146.2 | +0.03% |
| ff, 1.32 V, 0 C | 120.2 to 123.5, +-1.4% | 1.354 | 0.28, 0.28 | 6.2 and 55.3 | -0.29% |
| sf, 1.2 V, 27 C | 145.0 to 151.4, +-2.2% | 1.235 | 0.52, 0.48 | 0.9 and 32.0 | -0.29% |
| fs, 1.2 V, 27 C | 140.5 to 145.7, +-1.8% | 1.251 | 0.52, 0.49 | 9.8 and 15.5 | -0.39% |
| ss, 1.08 V, 0 C, best-case passives | 178.6 to 191.6, +-3.5% | not run | 1.88, 1.18 | 0.04 and 4.7 | -0.23% |

The C-DAC bench gives the same picture at every crossing: 511 to 512 within 0.009 LSB and bit 9 0.69 to 0.76 LSB
short. The comparator ran at 0 and 70 C at every crossing. Every miss is on the pending list: leakage over 20 pA,
device voltages over 1.32 V, and the input-path bench's VCM, which leaves its band at two crossings, so that their
device voltages are not given. The comparator and switch columns are not yet rerun on the present circuits.

`make step-crossings` runs the whole converter's `convert_step` bench at the twelve crossings of tt, ss and ff
(with their corners' passives) with 1.08 and 1.32 V and 0 and 70 C. On the circuits and logic of 649c1d1 every
crossing gave 0.67 LSB, the floor that inputs a third of an LSB off the code centres leave, and the fast-mode power
ranged from 119.3 uW (ss, 1.08 V, 0 C) to 161.7 uW (ff, 1.32 V, 70 C). `make step-drawn` runs the same bench on the
comparator's extracted netlist at ss_cold and at ss, 1.08 V, 70 C: 0.67 LSB at both, on the same circuits and logic.

## Further records

Mode changes, `make mode-cases` at tt on the circuits of 74f4f31, before the equalizer and the present cycle map, DC
input a third of an LSB above the centre of code 665:

| Case | Word under way | Third word against settled | Settled word against ideal |
|---|---|---|---|
| Fast to slow, one cycle before a fast DONE | 1332 | 0 LSB | 0.67 LSB |
| Slow to fast in the eleventh bit cycle | 1332 | 0 LSB | 0.67 LSB |
| Slow to fast while tracking | 1332 | 0 LSB | 0.67 LSB |

Every word stayed defined and DONE kept its 24-cycle rhythm in each case.

The sine at ss_cold, `make sine-ss-cold` on the circuits of 74f4f31, fails the bench's own delay check: the
converter's aperture delay is 3.00 ns and the input path alone gives 3.25 ns, 0.26 ns apart against 0.2 ns. Taken
with the converter's own delay, the four words lie within 0.79 LSB of the ideal.

`make records` runs the model at tt on two mismatch samples with its spectra and a code-density record of 65536
samples, and the comparator's decision time against input at tt and at ss_cold at 0 and 70 C. `make plots` draws the
datasheet's plots from them. On the circuits and logic of 0172131 the model gave an SNDR of 62.3 to 62.6 dB (fast)
and 62.4 to 62.6 dB (slow), DNL from -0.23 to +0.15 LSB and INL from -0.25 to +0.26 LSB over the two samples, with
eight codes left out at each end of the code density.

## Benches

Each bench is a plain ngspice deck, fed through 1 kohm a side on the inputs, 50 ohm on VREF and a 1 uA sink on
IBIAS, with every digital input through a kit buffer. Every converter bench runs the whole IP
(`design/cluvik.spice`, with the logic in Icarus through d_cosim). The supplies ramp up from zero under reset, so the
operating point is the trivial all-zero one and every flop and latch starts from the state that the ramp and the
reset leave. RST_N rises 200 ns after the reference, and no converter bench sets an initial condition. A `post`
script in `measure/` turns the waveforms into figures.

| Bench | What it runs | Rows | Wall time per run in CI |
|---|---|---|---|
| convert_fast | DC inputs a third of an LSB off the code centres near -0.9, -0.3, +0.3 and +0.9 of full scale, fast mode, the first straight after reset | fast_dc_error, first_word_fast, power_fast | 283 to 302 s |
| convert_slow | the same inputs in slow mode | slow_dc_error, first_word_slow, power_slow | 287 to 321 s |
| convert_step | fast DC inputs a third of an LSB off the code centres near +0.9, -0.9, +0.9 and -0.9 of full scale, each after a step of about 0.9 of full scale, the first straight after reset | step_error | 425 to 451 s in the signoff run of 649c1d1, where convert_fast took 339 to 350 s |
| convert_moving | eight fast words of a sine just above half the sample rate, each up to about 9 LSB past alternate zero crossings | moving_error | 542 to 562 s |
| convert_trial_level | in `signoff/cluvik_drawn.toml`, with the comparator's extracted netlist: fast DC inputs beside the second trial level, 250 to 256 LSB from the MSB trial | trial_level_dc_error | 428 to 462 s |
| agreement | two samples at zero crossings and four samples of a 1.125 MHz sine at 0.9 of full scale, beside a second analog core that samples alone; then the model's block decks and the model on the same four samples | sine_error, model_agreement | 890 s |
| offset | one sample 0.3 LSB above zero straight after reset, with mismatch | offset | 81 to 94 s a sample, 30 samples |
| mode_change | one slow sample, MODE and CLK to fast one cycle before its DONE, six fast samples | mode_change, mode_change_settled | 464 to 494 s |
| comparator | comparator and bias bank at fast bias, 1 mV held on 640 fF at VCM +- 100 mV | decision_time | 32 to 34 s |
| model | the model's block decks (comparator thresholds and delay, input path, .noise, C-DAC capacitors), then 4096 samples in each mode | sndr_fast, sndr_slow_stretch | 74 to 82 s a sample, 8 samples |
| logic | the logic bench and the reset test in Icarus | logic_bench, logic_reset | a few seconds |
| flow | sar_control through the stock OpenROAD flow, timed at the slow and fast corners | setup_slack, hold_slack, route_violations | 77 s |
| memory | in `signoff/comparator.toml`, the extracted comparator's threshold after a decision 256 LSB the other way, by bisection; `make memory` | none | about 12 CPU minutes a corner |
| comparator_noise | .noise of the comparator at its balance point in both modes, and the attenuation on the C-DAC | none | about 30 s |
| bias | bias bank from power-up, then FAST both ways | none | about 20 s |
| cdac | both DAC halves with their input path, each code's threshold residue and the range of X | none | about 300 s |
| input_path | bootstrapped switches and C-DAC halves: aperture delay, R_on, device stress, wells | none | about 330 s |
| switches | off leakage of the chopper and top-plate reset switches at 0.5 V | none | about 10 s |
| decision_sweep | the comparator's decision time against input, run by `make records` | none | about 20 s |
| model_records | the model with spectra and a 65536-sample code-density record, run by `make records` | none | about 200 s |
| fast_to_slow, mid_conversion, while_tracking | further mode changes, run by `make mode-cases` | none | 300 to 700 s |

The wall times are those of the single-thread runs in the CI run of 02fcf06, eight at a time on eight cores. The
converter runs on the comparator's extracted netlist take about 1.5 times as long as the same length of run on the
schematic. `/usr/bin/time` gave 191 CPU minutes (user and system) and 38.5 minutes of wall time for the whole of
`.ci/run`, against the budget of 180 CPU minutes, so the budget stays on the pending list. The signoff run of
649c1d1, which adds convert_step's three corners, took 239 CPU minutes for `signoff/cluvik.toml` and 31 for
`signoff/cluvik_drawn.toml`, with other runs beside it on the same eight cores.

`signoff run` leaves out the benches that no row uses. You run them with, for example,
`signoff sim signoff/cluvik.toml cdac --corner ff_hot`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | Leaf cells as xschem schematics, the analog core `cluvik_core.spice` and the IP level `cluvik.spice` with the logic's d_cosim view |
| layout/ | `comparator.tcl`, which draws the comparator in Magic, and the script of its picture |
| rtl/ | `sar_control.sv`, the SAR control and the only logic |
| model/ | `cluvik_model.sv`, the real-number model of the whole converter around the real `sar_control` |
| flow/ | The OpenROAD flow script for `sar_control`, its configuration and constraints |
| benches/blocks/ | Block benches and the corner crossings' configuration |
| benches/converter/ | Whole-converter benches and the mode-change cases |
| benches/model/ | The model's short block decks and its sine testbench |
| benches/logic/ | The logic bench and the reset test around the model |
| measure/ | Python that turns runs into figures: residues, offset, SNDR, DNL and INL, the model's parameters |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the logic's unit testbench, test inputs and the planted faults |
| doc/ | The datasheet, the design review table, the design notes, the plots and their script |

## Open items

`signoff/pending` lists what is not met, with its figure: the leakage of the reset and chopper switches at ff_hot,
device voltages over 1.32 V on switching edges at ff_hot, the converter's locked rows still judged on the
comparator's schematic rather than its extracted netlist, the input-path bench's VCM at two crossings, the memory
bench outside CI, the CI run's CPU time, and the offset measurement's check of the second code, which the DAC no
longer shows.
