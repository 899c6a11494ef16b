"""Held input from the codes and end-of-conversion residues."""
import numpy as np

from measure.conversion import read_word
from measure.waveform import MeasurementError, column, sample

DAC_BITS = 10
MID_CODE = 512

# Cycles after the sampling edge
# The LATCH pulse one cycle after the sampling edge only equalizes the comparator, so the first trial stands
# until cycle 2. The attenuation is read across the second trial's DAC step, with LATCH low at both instants.
BEFORE_STEP = 1.95
AFTER_STEP = 2.95
# Each conversion's held value is read from the DAC and top plates while LATCH is low before its last
# decision, which in the first conversion comes ahead of the chopper's crossing. The first code is read
# after its last bit has settled and before the DAC moves again. The second code never stands on the DAC,
# because the next sample's tracking starts on the edge that takes its last bit.
HELD1_CYCLES = 10.95
HELD2_CYCLES = 21.95
CODE1_CYCLES = 12.4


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


def conversions(data, edge, period, reference, threshold):
    """Both chopped conversions of the sample taken at one edge: last trials, residues and held values.

    The first conversion also gives its code.
    """
    gain = attenuation(data, edge, period, reference)
    phases = []
    for held_cycles in (HELD1_CYCLES, HELD2_CYCLES):
        at = edge + held_cycles * period
        trial = dac_code(data, at, threshold)
        residue = top_difference(data, at)
        phases.append({"trial": trial, "residue": residue, "held": held_value(trial, residue, gain, reference)})
    phases[0]["code"] = dac_code(data, edge + CODE1_CYCLES * period, threshold)
    return gain, phases


def held_input(data, edge, period, reference, threshold):
    """Mean held input over both chopped conversions, in V, with the attenuation and each phase."""
    gain, phases = conversions(data, edge, period, reference, threshold)
    return float(np.mean([phase["held"] for phase in phases])), gain, phases
