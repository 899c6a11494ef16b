# Cluvik datasheet

Cluvik is a 10-bit fully differential SAR ADC hard IP in IHP SG13G2, built on 1.2 V sg13_lv devices. One analog
core converts at 100 kS/s in slow mode and at 2.4 MS/s in fast mode. Each sample is held on the bottom plates of a
split-capacitor C-DAC and converted twice, with the comparator's inputs crossed by a chopper for the second
conversion, and the output word is the sum of the two codes. The comparator's offset therefore cancels in the word,
while the signal adds.

Each figure below names where it comes from (the model, the schematic with estimated wire loads, or the extracted
layout) and the run that made it. "CI run" means `.ci/run` on a clean clone of the named commit, and "signoff run"
means `signoff run` of `signoff/cluvik.toml` and `signoff/cluvik_drawn.toml` on the named commit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | Analog supply and ground |
| VDDD, VSSD | supply | Supply and ground of the logic and its buffers |
| VINP, VINN | input | Differential input, each pin from 0 to VREF about VREF/2 |
| VREF | input | 1.0 V reference |
| IBIAS | input | Bias current of 1 uA, sunk from the pin by your system |
| CLK | input | 24 times the sample rate |
| RST_N | input | Power-on reset, active low |
| START | input | Start of conversion, taken on a rising CLK edge while idle |
| MODE | input | High for fast mode, low for slow mode |
| D[10:0] | output | Output word, 0 to 2046 |
| DONE | output | High for one CLK cycle when a new word is on D |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| VREF | | 1.0 | | V |
| Input common mode | VREF/2 - 0.05 | VREF/2 | VREF/2 + 0.05 | V |
| Source resistance of each input | | 1 | | kohm |
| IBIAS | | 1 | | uA |
| CLK, fast mode | | 57.6 | | MHz |
| CLK, slow mode | | 2.4 | | MHz |

## Output coding

The word counts half-LSBs. Its ideal value is 1023 + 1024 (VINP - VINN)/VREF, so one LSB is 2 VREF/1024 = 1.953 mV
and an error in LSB is (D - ideal)/2. The transition from code 511 to 512 of each conversion lies at zero input.
Near either end of the range one of the two codes clips, so the chopper no longer cancels the comparator's offset
there. Keep the input within 90% of full scale where the offset matters.

## Sequence and timing

A conversion takes exactly 24 CLK cycles. You start it by holding START high at a rising CLK edge while the converter
is idle. START passes two synchronizing flops, so the converter starts tracking one and a half cycles later. If you
hold START high, samples follow back to back at CLK/24. The input is tracked only in the cycle and a half before each
sampling edge.
In reset and while idle, SAMPLE stays low so that the bootstrap capacitors stay charged, and the first word after
reset is as accurate as any later one.

| Cycles | What happens |
|---|---|
| -0.5 to 1 | SAMPLE_TOP and SAMPLE are high: the top plates are held at VCM and the input is tracked on the bottom plates. In back-to-back samples this starts on the falling CLK edge of cycle 23 that takes the last decision of the sample before |
| 1 | SAMPLE_TOP falls, which is the sampling instant |
| 1.5 in fast mode, 2.5 in slow mode | SAMPLE falls and the bottom plates leave the input for the first trial code |
| 2 | LATCH rises once, only to run the comparator's equalizer as it falls, and that decision is dropped |
| 3 to 12 | First conversion, one bit a cycle, decided on the falling CLK edge |
| 12.5 to 14 | The chopper crosses the comparator's inputs and the DAC returns to the first trial code |
| 14 to 23 | Second conversion, with each decision inverted |
| 24 | D is loaded with the sum of both codes and DONE is high for one cycle |

D stays valid from DONE until the next DONE. The effective sampling instant lies before the SAMPLE_TOP edge by the
aperture delay, which the agreement bench measures at 1.90 ns at tt (schematic, signoff run of 649c1d1).

## Mode change

You change MODE together with the CLK rate. MODE passes two flops, and the preamplifier bias follows it on every
cycle. A change during a conversion can spoil that word and the next one, but every word stays defined and DONE keeps
its 24-cycle rhythm, because the sequence is a fixed count. After a change from slow to fast, the third fast word is
within 1 LSB of the settled word.

## Start-up and the VCM wait

Hold RST_N low for at least 200 ns after VDDA, VREF and IBIAS are up, and for at least one CLK cycle. While RST_N is
low the bias bank precharges VCM from a switched divider, so VCM is within 1% of its final value when RST_N rises.
The divider alone would need about 100 us. The logic resets to fast bias, so a word converted before MODE has passed
its flops is at worst a slow word on the fast bias.

## Electrical characteristics

Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, worst-case passives) and ff_hot (ff, 1.32 V, 70 C,
best-case passives). Where a figure is given at one corner, the other columns are empty.

| Parameter | Min | Typ (tt) | Max | Limit | Source and run |
|---|---|---|---|---|---|
| DC error, fast mode, four inputs across 90% of full scale | | 0.67 LSB | 0.67 LSB | 1.5 LSB | schematic, signoff run of 649c1d1, all corners |
| DC error, slow mode, the same inputs | | 0.67 LSB | 1.17 LSB (ff_hot) | 1.5 LSB | schematic, signoff run of 649c1d1, all corners |
| Error of the first word after RST_N rises, fast and slow | | 0.33 LSB | 1.17 LSB (slow, ff_hot) | 1.5 LSB | schematic, signoff run of 649c1d1, all corners |
| Error on a 1.125 MHz sine, four samples | | 0.65 LSB | | 1.5 LSB | schematic, signoff run of 649c1d1 |
| DC error, fast mode, inputs near +0.9 and -0.9 of full scale in turn, each after a step of about 0.9 of full scale | | 0.67 LSB | 0.67 LSB | 1.5 LSB | schematic, signoff run of 649c1d1, all corners; 0.67 LSB at the twelve crossings of tt, ss and ff with 1.08 and 1.32 V and 0 and 70 C, `make step-crossings` on 649c1d1 |
| Error of fast words up to 9 LSB past mid-scale on a moving input, against their held charge | | 0.45 LSB | 0.68 LSB (ss_cold) | 1.5 LSB | schematic, signoff run of 649c1d1, all corners |
| DC error beside the second trial level, fast mode | | 0.83 LSB | 1.33 LSB (ff_hot) | 1.5 LSB | extracted comparator, signoff run of 649c1d1, all corners |
| Front-end offset of the held charge (trial code and top-plate residue of the first sample after reset, without the comparator's decisions), 3 sigma of 30 mismatch samples | -0.76 LSB | -0.02 LSB (mean) | 0.71 LSB | +-2 LSB | schematic, signoff run of 649c1d1 |
| Offset of the output words, one input 0.3 LSB above zero, mean +-3 sigma of 30 mismatch samples | -0.98 LSB | -0.03 LSB (mean) | 0.91 LSB | | schematic, offset bench, signoff run of 649c1d1 |
| SNDR, fast mode, 1.199 MHz, -0.5 dBFS, 8 mismatch samples | 61.0 dB | | 63.9 dB | at least 55 dB | model, signoff run of 649c1d1 |
| SNDR, slow mode, 49.98 kHz, -0.5 dBFS, 8 mismatch samples | 61.0 dB | | 64.1 dB | at least 59 dB (stretch) | model, signoff run of 649c1d1 |
| SFDR, fast mode, mismatch samples 1 and 2 | 76.7 dB | | 76.9 dB | | model, records of 0172131 |
| DNL, mismatch samples 1 and 2 | -0.23 LSB | | 0.15 LSB | | model, records of 0172131 |
| INL, mismatch samples 1 and 2 | -0.25 LSB | | 0.26 LSB | | model, records of 0172131 |
| Model against transistors, four sine samples | | 0 LSB | | 1 LSB | model and schematic, signoff run of 649c1d1 |
| Analog power, slow mode, 100 kS/s | 6.65 uW | 7.64 uW | 9.15 uW | 15 uW (8 stretch) at tt | schematic, signoff run of 649c1d1 |
| Analog power, fast mode, 2.4 MS/s | 118.3 uW | 138.7 uW | 160.8 uW | 400 uW at tt | schematic, signoff run of 649c1d1 |
| Power handed to the IBIAS sink, slow and fast, tt | | 0.89 and 0.75 uW | | | schematic, signoff run of 649c1d1 |
| Third fast word after a slow-to-fast change against its settled word | | 0 LSB | 0 LSB | 1 LSB | schematic, signoff run of 649c1d1, all corners |
| Comparator decision time at 1 mV, fast bias, VCM +-100 mV, schematic | 0.29 ns (ff_hot, 70 C) | 0.54 ns (0 C), 0.50 ns (70 C) | 2.08 ns (ss_cold, 0 C) | | schematic, `comparator` bench on the circuits of b2f88c0 |
| Comparator decision time at 1 mV, fast bias, VCM +-100 mV, extracted | 1.56 ns (ss_cold, 70 C) | | 2.24 ns (ss_cold, 0 C) | 3 ns at ss_cold | extracted layout, CI run of 02fcf06 |
| Comparator threshold shift after a decision 256 LSB the other way, extracted | -0.047 LSB (ff_hot) | -0.016 LSB | 0.016 LSB (ss_cold, 0 C) | | `memory` bench on the circuits of 269df43 |
| Comparator noise per decision, at the comparator's pins | | 0.14 mV fast, 0.13 mV slow | | | estimate from .noise, model bench, signoff run of 649c1d1 |
| Comparator noise per decision, referred to the input pins | | 0.246 mV fast, 0.218 mV slow | | 0.4 and 0.3 mV | estimate from .noise, comparator_noise bench, circuits of 269df43 |
| Aperture delay | | 1.90 ns | | | schematic, signoff run of 649c1d1 |
| Sampled capacitance on each side | | 0.61 pF | | | schematic, model bench, signoff run of 649c1d1 |
| Path R_on from the pin to a bottom plate, 0 to 1 V | 137.8 ohm | 141.7 to 147.6 ohm | 185.7 ohm | 300 ohm, +-10% | schematic, input_path bench, circuits of 56b16ca |
| VREF deviation at a LATCH edge | | 0.21 mV | 1.41 mV (ss_cold) | | schematic, signoff run of 649c1d1 |

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator's noise is an
estimate from .noise of the comparator held at its balance point. The model adds that noise to every decision, with
kT/C on each top plate, and its SNDR rows rest on that estimate.

The comparator is drawn, and its extracted layout meets the 3 ns decision time at ss_cold. The converter's figures
above come from the comparator's schematic with each net's extracted wiring lumped to ground, except the DC error
beside the second trial level, which comes from the whole converter with the comparator's extracted netlist.

## Logic

| Figure | Result | Source and run |
|---|---|---|
| Failed checks of the logic bench, 2059 words with random MODE, START and RST_N | 0 | Icarus, signoff run of 649c1d1 |
| Unknown outputs after reset, comparator outputs x and then z, 15894 checks | 0 | Icarus, signoff run of 649c1d1 |
| Worst setup slack, slow corner, 5% derate, routed | 2.88 ns | OpenROAD flow, signoff run of 649c1d1 |
| Worst hold slack, fast corner, 5% derate, routed | 0.124 ns | OpenROAD flow, signoff run of 649c1d1 |
| Routing and antenna violations | 0 | OpenROAD flow, signoff run of 649c1d1 |
| Standard cells, core area | 424, 12260 um2 | OpenROAD flow, signoff run of 649c1d1 |

## Plots

The model's plots come from `make records` and `make plots` on the circuits and logic of 0172131. The spectra are of mismatch sample 1,
with 4096 samples and the comparator noise and kT/C on.

![Fast-mode spectrum](plots/spectrum_fast.png)

![Slow-mode spectrum](plots/spectrum_slow.png)

![DNL and INL](plots/linearity.png)

![Decision time against input](plots/decision_time.png)

![Comparator layout](plots/comparator_layout.png)
