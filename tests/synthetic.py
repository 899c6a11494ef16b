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
    """Times at which each SAMPLE_TOP fall crosses half the supply."""
    return conversion_starts(count, period) + 2 * period + RISE / 2


def converter_columns(words, period):
    """Supply, clock, SAMPLE_TOP, DONE and word lines of a run with one conversion per word."""
    starts = conversion_starts(len(words), period)
    done = starts + 24 * period
    time = np.arange(0, done[-1] + 4 * period, period / 20)
    columns = {
        "time": time,
        "v(vdda)": np.full_like(time, VDD),
        "v(clk)": digital(time, [(t, t + period / 2) for t in np.arange(period, time[-1], period)]),
        "v(done)": digital(time, [(t, t + period) for t in done]),
        "v(xdut.sample_top)": digital(time, [(t, t + 2 * period) for t in starts]),
    }
    columns.update(word_lines(time, done, words, period / 2))
    return columns


def run_module(module, *arguments):
    """Run a measurement module from the command line, as a bench's post script does."""
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True)
