"""Tests of the C-DAC code sequence figures."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import cdac
from measure.cdac import code_levels, slot_codes, sweep_figures
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 1.9e-3
START = 40e-9
PERIOD = 10e-9
CODES = np.array(slot_codes())
SLOTS = len(CODES)
NOMINAL = 2.0 ** np.arange(10)


def binary_levels(weights, offset):
    """Differential level of each slot's code for the given bit weights, less an offset, in units."""
    bits = (CODES[:, None] >> np.arange(10)) & 1
    return bits @ np.asarray(weights, dtype=float) - offset


def staircase(levels, before=0.0):
    """Time and value of a sequence that settles to each level by 80% of its slot, ending with the last slot."""
    time = [0.0, START - 1e-9]
    values = [before, before]
    previous = before
    for slot, level in enumerate(levels):
        begin = START + slot * PERIOD
        time += [begin + 0.2e-9, begin + 0.8 * PERIOD, begin + PERIOD - 0.2e-9]
        values += [previous + 0.6 * (level - previous), level, level]
        previous = level
    time.append(START + len(levels) * PERIOD)
    values.append(levels[-1])
    return np.array(time), np.array(values)


# Sequence

def test_slot_codes():
    codes = slot_codes()
    assert len(codes) == 74
    assert codes[:12] == [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1023]
    assert codes[12:16] == [31, 32, 63, 64]
    assert codes[-2:] == [991, 992]
    assert codes[12:] == [code for m in range(1, 32) for code in (32 * m - 1, 32 * m)]


# Levels

def test_code_levels_late_in_each_slot():
    time, values = staircase(np.arange(SLOTS) * 1e-3)
    levels = code_levels(time, values, START, PERIOD)
    assert levels.shape == (SLOTS,)
    assert np.allclose(levels, np.arange(SLOTS) * 1e-3, rtol=0, atol=1e-15)


@pytest.mark.parametrize("slots", [20, 73.5])
def test_code_levels_past_the_data_fails(slots):
    time, values = staircase(np.arange(SLOTS) * 1e-3)
    keep = time < START + slots * PERIOD
    with pytest.raises(MeasurementError, match="outside"):
        code_levels(time[keep], values[keep], START, PERIOD)


# Figures

def test_ideal_sequence():
    figures = sweep_figures((CODES - 512) * UNIT)
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-12)
    assert np.allclose(figures["weight_error_lsb"], 0, atol=1e-9)
    assert figures["transition_512_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["step32_min_lsb"] == pytest.approx(1, abs=1e-9)
    assert figures["step32_max_lsb"] == pytest.approx(1, abs=1e-9)
    assert set(figures) == {"step_mv", "weight_error_lsb", "transition_512_lsb", "step32_min_lsb",
                            "step32_max_lsb"}


def test_one_heavy_bit():
    weights = NOMINAL.copy()
    weights[3] += 0.3
    figures = sweep_figures(binary_levels(weights, 512) * UNIT)
    step = 1023.3 / 1023
    assert figures["step_mv"] == pytest.approx(1.9 * step, rel=1e-12)
    assert figures["weight_error_lsb"] == pytest.approx(weights / step - NOMINAL, abs=1e-9)
    assert figures["weight_error_lsb"][3] == pytest.approx(0.2976, abs=1e-4)
    assert np.argmax(np.abs(figures["weight_error_lsb"])) == 3
    # Bit 3 falls at every 32-code boundary, so each of those steps is 0.3 short
    assert figures["step32_min_lsb"] == pytest.approx(0.7 / step, abs=1e-9)
    assert figures["step32_max_lsb"] == pytest.approx(0.7 / step, abs=1e-9)


def test_one_light_msb():
    weights = NOMINAL.copy()
    weights[9] -= 0.3
    figures = sweep_figures(binary_levels(weights, 512) * UNIT)
    step = 1022.7 / 1023
    assert figures["weight_error_lsb"] == pytest.approx(weights / step - NOMINAL, abs=1e-9)
    assert figures["weight_error_lsb"][9] == pytest.approx(-0.1499, abs=1e-4)
    assert figures["transition_512_lsb"] == pytest.approx(-0.3 / step, abs=1e-9)
    assert figures["step32_min_lsb"] == pytest.approx(0.7 / step, abs=1e-9)
    assert figures["step32_max_lsb"] == pytest.approx(1 / step, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset", [0.25, -0.4])
def test_mid_scale_transition_offset(sign, offset):
    figures = sweep_figures(sign * (CODES - 512 + offset) * UNIT)
    assert figures["transition_512_lsb"] == pytest.approx(offset, abs=1e-9)
    assert figures["step_mv"] == pytest.approx(sign * 1.9, rel=1e-12)


@pytest.mark.parametrize("at64, at512", [(1.5, 0.7), (0.7, 1.5)])
def test_steps_at_32_code_boundaries(at64, at512):
    # A long step between codes 100 and 101 is no 32-code boundary and must not count
    levels = CODES + (at64 - 1) * (CODES >= 64) + (at512 - 1) * (CODES >= 512) + 2.0 * (CODES >= 101)
    step = (1023 + 0.5 - 0.3 + 2.0) / 1023
    figures = sweep_figures(levels * UNIT)
    assert figures["step32_min_lsb"] == pytest.approx(0.7 / step, abs=1e-9)
    assert figures["step32_max_lsb"] == pytest.approx(1.5 / step, abs=1e-9)


@pytest.mark.parametrize("levels", [
    np.zeros(SLOTS),
    np.full(SLOTS, 0.3),
    np.arange(SLOTS - 1) * UNIT,
    np.arange(SLOTS + 1) * UNIT,
    np.arange(1024) * UNIT,
    np.arange(SLOTS)[:, None] * UNIT,
], ids=["zero", "flat", "short", "long", "whole sweep", "column"])
def test_bad_sequence_fails(levels):
    with pytest.raises(MeasurementError):
        sweep_figures(levels)


# Whole run

X_RANGES = {"zero": (0.2, 0.8), "plus": (0.25, 0.97), "minus": (0.1, 0.7)}


def write_sequences(write_wrdata, levels, x_ranges=X_RANGES, short=None, end=None):
    """Sequence files with X over the given ranges after START, the plus and minus runs at other levels."""
    shifts = {"zero": 0.0, "plus": 40.0, "minus": -40.0}
    for name, (low, high) in x_ranges.items():
        time, difference = staircase((levels * (1 + shifts[name] / 400) + shifts[name]) * UNIT, before=0.3)
        x = np.full_like(time, 0.5 * (low + high))
        x[(time > START + 20 * PERIOD) & (time < START + 21 * PERIOD)] = low
        x[(time > START + 50 * PERIOD) & (time < START + 51 * PERIOD)] = high
        x[time < START] = [-0.3, 1.5]
        keep = time <= end if name == short else np.ones_like(time, dtype=bool)
        write_wrdata(f"sweep_{name}.txt", {
            "time": time[keep],
            "v(topp)": (0.5 + difference / 2)[keep],
            "v(topn)": (0.5 - difference / 2)[keep],
            "v(xp)": x[keep],
            "v(xn)": x[keep] - 0.05,
        })


def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    weights = NOMINAL.copy()
    weights[3] += 0.3
    write_sequences(write_wrdata, binary_levels(weights, 511.75))
    assert cdac.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed)}
    assert len(printed) == len(figures) == 17
    step = 1023.3 / 1023
    assert figures["step_mv"] == pytest.approx(1.9 * step, rel=1e-5)
    assert figures["bit3_error_lsb"] == pytest.approx(0.2976, abs=1e-4)
    assert figures["bit9_error_lsb"] == pytest.approx(-512 * 0.3 / 1023.3, abs=1e-4)
    assert figures["bit0_error_lsb"] == pytest.approx(-0.3 / 1023.3, abs=1e-4)
    assert figures["weight_error_lsb"] == pytest.approx(0.2976, abs=1e-4)
    assert figures["transition_512_lsb"] == pytest.approx(0.25 / step, abs=1e-4)
    assert figures["step32_min_lsb"] == pytest.approx(0.7 / step, abs=1e-4)
    assert figures["step32_max_lsb"] == pytest.approx(0.7 / step, abs=1e-4)
    assert figures["x_min_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["x_max_v"] == pytest.approx(0.97, abs=1e-9)


@pytest.mark.parametrize("short", ["zero", "plus", "minus"])
def test_main_short_run_fails(write_wrdata, tmp_path, short):
    write_sequences(write_wrdata, CODES - 512.0, short=short, end=START + 73.5 * PERIOD)
    with pytest.raises(MeasurementError, match="outside"):
        cdac.main([str(tmp_path)])


def test_main_short_run_exits_nonzero(write_wrdata, tmp_path):
    write_sequences(write_wrdata, CODES - 512.0, short="minus", end=START + 20 * PERIOD)
    result = subprocess.run([sys.executable, "-m", "measure.cdac", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "outside" in result.stderr


def test_main_missing_sequence_fails(write_wrdata, tmp_path):
    write_sequences(write_wrdata, CODES - 512.0, {"zero": (0.2, 0.8), "plus": (0.2, 0.8)})
    with pytest.raises(MeasurementError, match="sweep_minus"):
        cdac.main([str(tmp_path)])


def test_main_missing_files_exit_nonzero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.cdac", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
