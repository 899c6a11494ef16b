"""Held input from the codes and end-of-conversion residues."""
import numpy as np

from measure.conversion import read_word
from measure.waveform import MeasurementError, column, sample

DAC_BITS = 10
MID_CODE = 512

# Cycles after the sampling edge
# The first LATCH, one cycle after the sampling edge, only equalizes the comparator, so the first trial stands
# until cycle 2. The attenuation is read across the second trial's DAC step, with LATCH low at both instants.
BEFORE_STEP = 1.95
AFTER_STEP = 2.95
# Each conversion's held value is read from the DAC and top plates while LATCH is low before its last
# decision. The DAC never shows the first conversion's whole code, because it steps to the second
# conversion's first trial as that last decision is read, so the code's LSB is read from the comparator's
# output while it still holds that decision. The second code is read after its last bit has settled.
HELD1_CYCLES = 10.95
HELD2_CYCLES = 20.95
DECISION1_CYCLES = 11.4
CODE2_CYCLES = 21.8


def dac_code(data, at, threshold):
    """P-side DAC code at one instant."""
    return read_word(data, "xdut.dp{}", DAC_BITS, at, threshold)


def top_difference(data, at, core="xdut.x_core"):
    """Differential top-plate voltage of one analog core at one instant, in V."""
    time = data["time"]
    return (sample(time, column(data, f"v({core}.topp)"), at)[0]
            - sample(time, column(data, f"v({core}.topn)"), at)[0])


def lsb_volts(reference):
    """One 10-bit LSB of differential input, in V."""
    return 2.0 * reference / 2 ** DAC_BITS


def step_gain(before, after, reference, what):
    """Top-plate differential step per volt of differential input, across a quarter-scale DAC step."""
    gain = abs(after - before) / (0.5 * reference)
    if not 0.2 < gain < 1.0:
        raise MeasurementError(f"{what} gives an attenuation of {gain:.3f}")
    return gain


def attenuation(data, edge, period, reference):
    """Top-plate differential step per volt of differential input.

    After the first decision the DAC moves by exactly a quarter of full scale, VREF/2 differential, either way,
    so that step measures the charge sharing between the sampled capacitors and the whole top node.
    """
    return step_gain(top_difference(data, edge + BEFORE_STEP * period),
                     top_difference(data, edge + AFTER_STEP * period), reference,
                     f"the second trial's step at {edge:.4g} s")


def held_value(code, residue, gain, reference):
    """Differential input that a code and its residue stand for, in V.

    The DAC at code c stands for (c - 512) LSB, and the top plates move against the bottom plates.
    """
    return (code - MID_CODE) * lsb_volts(reference) - residue / gain


def first_code(data, trial, at, threshold):
    """First conversion's code from its last trial and the comparator's last decision.

    The logic keeps the LSB on trial when COMP_P is low, because it inverts the first conversion's decisions.
    """
    level = sample(data["time"], column(data, "v(xdut.comp_p)"), at)[0]
    if abs(level - threshold) < 0.25 * threshold:
        raise MeasurementError(f"COMP_P at {at:.4g} s is {level:.3f} V, neither 0 nor 1")
    return trial if level < threshold else trial & ~1


def conversions(data, edge, period, reference, threshold):
    """Both chopped conversions of the sample taken at one edge: codes, residues and held values."""
    gain = attenuation(data, edge, period, reference)
    phases = []
    for held_cycles in (HELD1_CYCLES, HELD2_CYCLES):
        at = edge + held_cycles * period
        trial = dac_code(data, at, threshold)
        residue = top_difference(data, at)
        phases.append({"trial": trial, "residue": residue, "held": held_value(trial, residue, gain, reference)})
    phases[0]["code"] = first_code(data, phases[0]["trial"], edge + DECISION1_CYCLES * period, threshold)
    phases[1]["code"] = dac_code(data, edge + CODE2_CYCLES * period, threshold)
    return gain, phases


def held_input(data, edge, period, reference, threshold):
    """Mean held input over both chopped conversions, in V, with the attenuation and each phase."""
    gain, phases = conversions(data, edge, period, reference, threshold)
    return float(np.mean([phase["held"] for phase in phases])), gain, phases
