# Cluvik

Cluvik is a 10-bit fully differential SAR ADC hard IP in IHP SG13G2 on 1.2 V sg13_lv devices, for the sensing
chip of a closed-loop implantable neurostimulator. One core converts at 100 kS/s in slow mode, for local field
potentials at the lowest power, and at 2.4 MS/s in fast mode, for action potentials. Only the preamplifier bias and
the clock rate differ between the modes.

Each sample is taken on the bottom plates of a split-capacitor C-DAC and converted twice. A chopper crosses the
comparator's inputs for the second conversion and the logic inverts its decisions, so the output word, the sum of
the two 10-bit codes, carries no comparator offset.

```
 VINP --[1k]--> bootstrap_switch --BUSP--> cdac (P) --TOPP--+
                                                            +--> comparator --OUTP/OUTN--> sar_control --> D[10:0], DONE
 VINN --[1k]--> bootstrap_switch --BUSN--> cdac (N) --TOPN--+    chopper, preamp,             |
                                             ^   ^               StrongARM, SR latch          +--> SAMPLE_TOP, SAMPLE, LATCH,
 IBIAS ----> bias_bank --VBP-----------------|---|-------------> (tail bias)                       CHOP, FAST, DP[9:0], DN[9:0]
 VREF  ----> bias_bank --VCM-----------------+   +--VREF (10 pF on each side)
```

## Results

Every figure below is from the schematic, with the kit's estimated wire loads, and comes from the run of
`.ci/run` on a clean clone of commit e78abcd (`signoff run signoff/cluvik.toml`, its `spec/table.md`), which
ended SIGNOFF OPEN. No figure is yet from an extracted layout or from the model.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Fast mode DC error, four inputs across 90% of full scale | at most 1.5 LSB | 0 LSB at every corner | tt, ss_cold, ff_hot | schematic |
| Slow mode DC error, four inputs across 90% of full scale | at most 1.5 LSB | 0.5 LSB worst (ff_hot) | tt, ss_cold, ff_hot | schematic |
| Fast-mode sine near 1.2 MHz against the ideal at the effective sampling instant | at most 1.5 LSB | 0.75 LSB | tt | schematic |
| Front-end offset over both chop phases, 3 sigma of 30 mismatch samples | within +-2 LSB | -0.52 to +0.45 LSB | tt | schematic |
| Comparator decision time at 1 mV, fast bias | at most 3 ns | 1.21 ns (0 C), 0.87 ns (70 C) | ss_cold at 0 and 70 C | schematic (the limit is for the extracted layout, which is not drawn yet) |
| Slow-mode analog power, 100 kS/s | at most 15 uW (stretch 8) | 4.78 uW | tt | schematic |
| Fast-mode analog power, 2.4 MS/s | at most 400 uW | 56.3 uW | tt | schematic |
| Third fast sample after a slow-to-fast mode change | at most 1 LSB | 0 LSB at every corner | tt, ss_cold, ff_hot | schematic |
| Fast-mode SNDR near 1.2 MHz | at least 55 dB | not built | | model |
| Slow-mode SNDR (stretch) | at least 59 dB | not built | | model |
| Model against transistors, four sine samples | at most 1 LSB | not built | | model |
| Logic bench, reset test, setup and hold slack, routing | 0 failures, 0 unknowns, slack at least 0, 0 violations | not built | | flow |

The chopper is what holds the offset row. Over the same 30 mismatch samples the first conversion alone is off by
up to 9.5 LSB (sigma 3.3 LSB), and the second by up to 9.0 LSB (sigma 3.1 LSB), while their sum stays within
+-0.25 LSB (sigma 0.16 LSB).
![Offset of each conversion and of the word over 30 mismatch samples](doc/plots/offset.png)

The plot is made by `doc/plots/offset_plot.py` (it needs matplotlib) from the offset bench's folder of that run,
`build/signoff/cluvik/spec/offset`.

Near either end of the range one of the two codes clips, so the chop no longer cancels there, and the DC rows stop
at 90% of full scale for that reason.

Power counts VDDA, the VREF pin and the IBIAS pin over whole samples of a transient after the warm-up. At tt the
fast mode draws 56.3 uW and the slow mode 4.78 uW. Across the corners the fast mode spans 50.1 uW at ss_cold to
64.6 uW at ff_hot.
The input path lags the pin, so the sine row takes the ideal at the SAMPLE_TOP edge less the aperture delay, which
the agreement bench measures on its own warm-up samples: 1.85 ns at tt, most of it the top plates' reset path.
The bootstrapped switch alone lags by 0.74 ns at tt.

What is not met or not built stands in `signoff/pending`, which CI prints. Besides the model, the logic's own
rows, the comparator's layout and the planted faults, three findings of the block benches are open there:
- the top-plate reset and chopper switches leak more than 20 pA at ff_hot (the slow DC row at ff_hot, where
  leakage would show, is met at 0.5 LSB);
- a bootstrap device sees up to 1.386 V, above the 1.32 V aim, for under 0.14 ns a sample at ff_hot with the input
  at 1.05 V;
- at ss_cold the C-DAC bench puts code 512's threshold 0.38 LSB above the other codes.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | Analog supply, 1.08 to 1.32 V, and ground |
| VDDD, VSSD | supply | Digital supply for the logic and its buffers, and ground |
| VINP, VINN | input | Differential input, each 0 to VREF around VREF/2 |
| VREF | input | 1.0 V reference |
| IBIAS | input | 1 uA sunk from the pin by the system |
| CLK | input | 24 times the sample rate: 57.6 MHz in fast mode, 2.4 MHz in slow mode |
| RST_N | input | Power-on reset, active low, held for at least one CLK cycle |
| START | input | Taken on a rising CLK edge when idle. Held high, it converts back to back |
| MODE | input | High for fast mode, low for slow mode, changed together with CLK |
| D[10:0] | output | Sum of the two codes, 0 to 2046 in half-LSB steps, valid from DONE until the next DONE |
| DONE | output | High for one CLK cycle when a new word is on D |

RST_N is the one pin beyond the specification's list, because the logic needs a defined start.
The ideal word is 1023 + 1024 (VINP - VINN)/VREF, and an error in LSB is (D - ideal)/2. One LSB is
2 VREF/1024 = 1.953 mV.

## Set-up

You need the machine's EDA tools on PATH (ngspice 45 with XSPICE and d_cosim, xschem, Icarus Verilog, make,
Python 3 with pip) and the IHP SG13G2 PDK under `$PDK_ROOT`. You also need `signoff`, the project's sign-off
command, which judges every row. Its last line decides: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`.

Run one fast-mode conversion of four DC inputs at typical:

    make convert

Pass the tests (the measurement code's own tests, then `signoff run signoff/cluvik.toml` whole):

    python3 -m pip install -r requirements.txt && make test

`.ci/run` does the same from a clean clone and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | Leaf cells as xschem schematics, the analog core `cluvik_core.spice` and the IP level `cluvik.spice` with the logic's d_cosim view |
| rtl/ | `sar_control.sv`, the SAR control and the only logic |
| benches/ | Plain ngspice decks, one for each bench |
| measure/ | Python that turns a bench's waveforms into figures |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, and the logic's Icarus testbench |
| doc/ | The design review table and the design notes |

## Benches

Each bench is a plain ngspice deck in `benches/`, fed through 1 kohm a side on the inputs, 50 ohm on VREF and a
1 uA sink on IBIAS, with every digital input through a kit buffer. Every converter bench runs the whole IP
(`design/cluvik.spice`, with the logic in Icarus through d_cosim) and starts with two warm-up samples, the offset
bench with one. A `post` script in `measure/` turns the waveforms into figures.

| Bench | What it runs | Rows | CPU per run |
|---|---|---|---|
| convert_fast | four DC inputs at code centres near -0.9, -0.3, +0.3 and +0.9 of full scale, fast mode | fast_dc_error, power_fast | 551 to 572 s |
| convert_slow | the same inputs in slow mode | slow_dc_error, power_slow | 546 to 565 s |
| agreement | four fast samples of a 1.125 MHz sine at 0.9 of full scale | sine_error (model_agreement later) | 620 s |
| offset | one warm-up and four inputs half an LSB apart around zero, with mismatch | offset | 335 s a sample, 30 samples |
| mode_change | two slow samples, MODE and CLK to fast one cycle before a slow DONE, six fast samples | mode_change | 482 to 519 s |
| comparator | comparator and bias bank at fast bias, 1 mV held on 640 fF at VCM +- 100 mV | decision_time | 24 to 26 s |
| cdac | both DAC halves with their input path, each code's threshold residue and the range of X | none | about 300 s |
| input_path | bootstrapped switch with its load: aperture delay, R_on, device stress | none | about 18 s |
| switches | off leakage of the chopper and top-plate reset switches at 0.5 V | none | about 6 s |

The CPU times are the wall times of single-thread runs, eight at a time on eight cores, in the CI run of d4b26fa
(the same circuits as e78abcd), and for the three block benches in their own `signoff sim` runs at tt. That run
shared the machine with a few block-bench runs for its first half, which slowed the convert benches, and an earlier
run on an idle machine took about 300 s for each of them. The CI run of e78abcd, alone on the machine, took
29.5 minutes and 212 CPU minutes, most of them in the 30 offset samples.
`signoff run` leaves out the block benches, because no row uses them. You run them with, for example,
`signoff sim signoff/cluvik.toml cdac --corner ff_hot`.
