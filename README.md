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

@RESULTS@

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

@BLOCKS@

## Benches

Each bench is a plain ngspice deck in `benches/`, fed through 1 kohm a side on the inputs, 50 ohm on VREF and a
1 uA sink on IBIAS, with every digital input through a kit buffer. Every converter bench runs the whole IP
(`design/cluvik.spice`, with the logic in Icarus through d_cosim). The supplies ramp up from zero under reset, so the
operating point is the trivial all-zero one and every flop and latch starts from the state that the ramp and the
reset leave. RST_N rises 200 ns after the reference, and no converter bench sets an initial condition. A `post`
script in `measure/` turns the waveforms into figures.

@BENCHES@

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
