"""Synthetic converter runs."""
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
RISE = 2e-9
WORD_BITS = 11


def digital(time, intervals):
    """Logic waveform that is high over each (on, off) interval, with linear edges."""
    level = np.zeros_like(time)
    for on, off in intervals:
        level += np.clip((time - on) / RISE, 0, 1) - np.clip((time - off) / RISE, 0, 1)
    return VDD * level


def word_lines(time, done, words, setup):
    """Lines d0 to d10, each word set up before its DONE rises and held until the next word is set up."""
    changes = np.asarray(done, dtype=float) - setup
    ends = list(changes[1:]) + [np.inf]
    columns = {}
    for bit in range(WORD_BITS):
        intervals = [(change, end) for change, end, word in zip(changes, ends, words) if word >> bit & 1]
        columns[f"v(d{bit})"] = digital(time, intervals)
    return columns


def conversion_starts(count, period):
    """Start of each 24-cycle conversion, the first at cycle 2."""
    return period * (2 + 24 * np.arange(count))


def sampling_edges(count, period):
    """Times at which each SAMPLE_TOP fall crosses half the supply, one cycle into each conversion."""
    return conversion_starts(count, period) + period + RISE / 2


def converter_columns(words, period):
    """Supply, clock, SAMPLE_TOP, DONE and word lines of a run with one conversion per word.

    SAMPLE_TOP rises half a cycle before each conversion and falls one cycle into it.
    """
    starts = conversion_starts(len(words), period)
    done = starts + 24 * period
    time = np.arange(0, done[-1] + 4 * period, period / 20)
    columns = {
        "time": time,
        "v(vdda)": np.full_like(time, VDD),
        "v(clk)": digital(time, [(t, t + period / 2) for t in np.arange(period, time[-1], period)]),
        "v(done)": digital(time, [(t, t + period) for t in done]),
        "v(xdut.sample_top)": digital(time, [(t - period / 2, t + period) for t in starts]),
    }
    columns.update(word_lines(time, done, words, period / 2))
    return columns


def run_module(module, *arguments):
    """Run a measurement module from the command line, as a bench's post script does."""
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True)


FIRST_TRIAL = 512
BUSY_CODE = 0b1010101010
BUSY_TOP = 0.05
DAC_BITS = 10


def sar_code(value, lsb):
    """Ideal 10-bit code of a differential value, transitions at whole LSBs and 511 to 512 at zero."""
    return int(np.clip(np.floor(value / lsb) + FIRST_TRIAL, 0, 2 ** DAC_BITS - 1))


def chopped_lines(time, edges, samples, period, gain, reference=1.0, vcm=0.45, crossing=0.3e-3):
    """Top plates and P-side DAC lines of chopped conversions, with their words.

    Each sample gives the held input and the comparator's offset of each phase, in V at the input. A phase's
    code is the ideal code of held plus offset. Before its last decision the DAC holds that code with its
    last bit on trial, and the top plates show what is left of the held input. The top plates move against
    the bottom plates, by gain times the input. The chopper's crossing after the first conversion's last
    decision moves the top plates by a further crossing volts, which no held value may take in.
    """
    lsb = 2 * reference / 2 ** DAC_BITS
    top = np.full_like(time, BUSY_TOP)
    segments = [(-np.inf, edges[0], FIRST_TRIAL)]
    following = list(edges[1:]) + [np.inf]
    words = []
    for edge, after, sample in zip(edges, following, samples):
        codes, trials, residues = [], [], []
        for held, offset in ((sample["held1"], sample["offset1"]), (sample["held2"], sample["offset2"])):
            code = sar_code(held + offset, lsb)
            trial = code | 1
            codes.append(code)
            trials.append(trial)
            residues.append(-gain * (held - (trial - FIRST_TRIAL) * lsb))
        words.append(sum(codes))
        first_final = -gain * (sample["held1"] - (codes[0] - FIRST_TRIAL) * lsb)
        first_trial = -gain * sample["held1"]
        second_trial = first_trial + np.copysign(gain * reference / 2, sample["held1"] + sample["offset1"])
        for start, stop, value in ((0.5, 2.5, first_trial), (2.5, 10.5, second_trial), (10.5, 11.5, residues[0]),
                                   (11.5, 12.5, first_final + crossing), (12.5, 21.5, BUSY_TOP),
                                   (21.5, 22.5, residues[1])):
            top[(time >= edge + start * period) & (time < edge + stop * period)] = value
        segments += [(edge, edge + 10.5 * period, BUSY_CODE),
                     (edge + 10.5 * period, edge + 11.5 * period, trials[0]),
                     (edge + 11.5 * period, edge + 12.5 * period, codes[0]),
                     (edge + 12.5 * period, edge + 21.5 * period, BUSY_CODE),
                     (edge + 21.5 * period, edge + 22.5 * period, trials[1]),
                     (edge + 22.5 * period, after, FIRST_TRIAL)]
    columns = {"v(xdut.x_core.topp)": vcm + top / 2, "v(xdut.x_core.topn)": vcm - top / 2}
    for bit in range(DAC_BITS):
        columns[f"v(xdut.dp{bit})"] = digital(time, [(on, off) for on, off, code in segments if code >> bit & 1])
    return columns, words
