"""Tests of the C-DAC threshold figures."""
import re

import numpy as np
import pytest

from synthetic import run_module
from measure import cdac
from measure.cdac import slot_codes, slot_residues, threshold_figures
from measure.waveform import MeasurementError

UNIT = 1.9e-3
START = 40e-9
PERIOD = 60e-9
CODES = np.array(slot_codes())
SLOTS = len(CODES) + 3
MID = slot_codes().index(512)
STEP_LSB = 16
BUSY = 0.05
VCM = 0.33


def residues_for(errors, step=UNIT):
    """Residue of the step slot and of each threshold slot for the given threshold errors in LSB.

    The step slot applies code 512 with the input 16 LSB below its threshold, so it also carries that error.
    """
    errors = np.asarray(errors, dtype=float)
    return step * np.concatenate([[STEP_LSB + errors[MID]], errors])


def binary_errors(bit_errors, offset=0.0):
    """Threshold error of each slot's code for the given bit weight errors and a common offset, in LSB."""
    bits = (CODES[:, None] >> np.arange(10)) & 1
    return bits @ np.asarray(bit_errors, dtype=float) + offset


def staircase(levels):
    """Time and value of slots that sit at a busy level for their first 55% and settle to each level by 70%."""
    time = [0.0, START - 1e-9]
    values = [0.0, 0.0]
    for slot, level in enumerate(levels):
        begin = START + slot * PERIOD
        time += [begin + 1e-9, begin + 0.55 * PERIOD, begin + 0.7 * PERIOD, begin + PERIOD - 1e-9]
        values += [BUSY, BUSY, level, level]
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
    assert MID == 10


# Residues

def test_slot_residues_late_in_each_slot():
    levels = np.arange(SLOTS) * 1e-3 - 0.02
    time, values = staircase(levels)
    residues = slot_residues(time, values, START, PERIOD, SLOTS)
    assert residues.shape == (SLOTS,)
    assert np.allclose(residues, levels, rtol=0, atol=1e-15)


@pytest.mark.parametrize("slots", [20, 76.5])
def test_slot_residues_past_the_data_fail(slots):
    time, values = staircase(np.arange(SLOTS) * 1e-3)
    keep = time < START + slots * PERIOD
    with pytest.raises(MeasurementError, match="outside"):
        slot_residues(time[keep], values[keep], START, PERIOD, SLOTS)


# Figures

def test_ideal_thresholds():
    figures = threshold_figures(residues_for(np.zeros(len(CODES))))
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-12)
    assert np.allclose(figures["weight_error_lsb"], 0, atol=1e-12)
    assert figures["transition_512_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["step32_min_lsb"] == pytest.approx(1, abs=1e-12)
    assert figures["step32_max_lsb"] == pytest.approx(1, abs=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert set(figures) == {"step_mv", "weight_error_lsb", "transition_512_lsb", "step32_min_lsb",
                            "step32_max_lsb", "threshold_error_lsb"}


@pytest.mark.parametrize("sign", [1, -1])
def test_one_bit_against_code_zero(sign):
    errors = np.zeros(len(CODES))
    errors[slot_codes().index(8)] = sign * 0.3
    errors[0] = -sign * 0.1
    figures = threshold_figures(residues_for(errors))
    expected = np.full(10, sign * 0.1)
    expected[3] = sign * 0.4
    assert figures["weight_error_lsb"] == pytest.approx(expected, abs=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(0.3, abs=1e-12)
    assert figures["transition_512_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-12)


@pytest.mark.parametrize("step", [UNIT, 2 * UNIT, 0.5e-3])
def test_errors_do_not_scale_with_the_step(step):
    figures = threshold_figures(residues_for(binary_errors([0, 0, 0, 0.3, 0, 0, 0, 0, 0, -0.2]), step))
    assert figures["step_mv"] == pytest.approx(step * 1e3, rel=1e-12)
    assert figures["weight_error_lsb"][3] == pytest.approx(0.3, abs=1e-12)
    assert figures["weight_error_lsb"][9] == pytest.approx(-0.2, abs=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("offset", [0.25, -0.4, 2.5])
def test_mid_scale_residue(offset):
    # The step slot carries the same error, and the step must not take it in
    errors = np.zeros(len(CODES))
    errors[MID] = offset
    figures = threshold_figures(residues_for(errors))
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-12)
    assert figures["transition_512_lsb"] == pytest.approx(offset, abs=1e-12)
    assert figures["weight_error_lsb"][9] == pytest.approx(offset, abs=1e-12)
    assert np.allclose(figures["weight_error_lsb"][:9], 0, atol=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(abs(offset), abs=1e-12)


@pytest.mark.parametrize("offset", [0.6, -0.35])
def test_common_offset_is_no_weight_error(offset):
    figures = threshold_figures(residues_for(np.full(len(CODES), offset)))
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-12)
    assert np.allclose(figures["weight_error_lsb"], 0, atol=1e-12)
    assert figures["transition_512_lsb"] == pytest.approx(offset, abs=1e-12)
    assert figures["step32_min_lsb"] == pytest.approx(1, abs=1e-12)
    assert figures["step32_max_lsb"] == pytest.approx(1, abs=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(abs(offset), abs=1e-12)


@pytest.mark.parametrize("short, long", [(64, 512), (512, 64), (32, 992), (992, 32)])
def test_steps_at_32_code_boundaries(short, long):
    errors = -0.3 * (CODES >= short) + 0.5 * (CODES >= long)
    figures = threshold_figures(residues_for(errors))
    assert figures["step32_min_lsb"] == pytest.approx(0.7, abs=1e-12)
    assert figures["step32_max_lsb"] == pytest.approx(1.5, abs=1e-12)
    assert figures["transition_512_lsb"] == pytest.approx(errors[MID], abs=1e-12)
    assert figures["threshold_error_lsb"] == pytest.approx(np.max(np.abs(errors)), abs=1e-12)


def test_heavy_bit_shortens_every_boundary():
    # Bit 3 is set in 32m-1 and clear in 32m, so each 32-code step loses its error
    figures = threshold_figures(residues_for(binary_errors([0, 0, 0, 0.3, 0, 0, 0, 0, 0, 0])))
    assert figures["step32_min_lsb"] == pytest.approx(0.7, abs=1e-12)
    assert figures["step32_max_lsb"] == pytest.approx(0.7, abs=1e-12)


@pytest.mark.parametrize("residues", [
    np.concatenate([[-STEP_LSB * UNIT], np.zeros(len(CODES))]),
    np.zeros(len(CODES) + 1),
    np.full(len(CODES) + 1, 0.3 * UNIT),
    -residues_for(binary_errors([0, 0, 0, 0.3, 0, 0, 0, 0, 0, 0], 0.2)),
], ids=["wrong way", "zero", "stuck", "inverted"])
def test_bad_step_slot_fails(residues):
    with pytest.raises(MeasurementError, match="wrong way or not at all"):
        threshold_figures(residues)


@pytest.mark.parametrize("residues", [
    residues_for(np.zeros(len(CODES)))[:-1],
    np.append(residues_for(np.zeros(len(CODES))), 0.0),
    np.zeros(SLOTS),
    np.array([]),
    residues_for(np.zeros(len(CODES)))[:, None],
], ids=["short", "long", "whole run", "empty", "column"])
def test_wrong_residue_count_fails(residues):
    with pytest.raises(MeasurementError, match="slot residues"):
        threshold_figures(residues)


# Whole run

X_LOW = 0.05
X_HIGH = 0.97


def run_columns(errors, step=UNIT, end=None):
    """Columns of a whole run with X at its extremes in the two full-scale slots and outside before START."""
    levels = np.concatenate([residues_for(errors, step), [0.4, -0.4]])
    time, difference = staircase(levels)
    slot = np.floor((time - START) / PERIOD)
    xp = np.full_like(time, 0.5)
    xn = np.full_like(time, 0.55)
    xp[slot == SLOTS - 2] = X_LOW
    xn[slot == SLOTS - 1] = X_HIGH
    xp[time < START] = -0.3
    xn[time < START] = 1.5
    keep = np.ones_like(time, dtype=bool) if end is None else time <= end
    return {
        "time": time[keep],
        "v(topp)": (VCM + difference / 2)[keep],
        "v(topn)": (VCM - difference / 2)[keep],
        "v(xp)": xp[keep],
        "v(xn)": xn[keep],
    }


MAIN_ERRORS = binary_errors([0, 0, 0, 0.3, 0, 0, 0, 0, 0, -0.2], 0.1)


def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    write_wrdata("cdac.txt", run_columns(MAIN_ERRORS))
    assert cdac.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed)}
    assert len(printed) == len(figures) == 18
    assert figures["step_mv"] == pytest.approx(1.9, rel=1e-6)
    assert figures["bit3_error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert figures["bit9_error_lsb"] == pytest.approx(-0.2, abs=1e-4)
    assert [figures[f"bit{bit}_error_lsb"] for bit in (0, 1, 2, 4, 5, 6, 7, 8)] == pytest.approx([0] * 8, abs=1e-4)
    assert figures["weight_error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert figures["transition_512_lsb"] == pytest.approx(-0.1, abs=1e-4)
    # Bit 9 joins bit 3 at the 511 to 512 boundary
    assert figures["step32_min_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert figures["step32_max_lsb"] == pytest.approx(0.7, abs=1e-4)
    assert figures["threshold_error_lsb"] == pytest.approx(0.4, abs=1e-4)
    assert figures["x_min_v"] == pytest.approx(X_LOW, abs=1e-9)
    assert figures["x_max_v"] == pytest.approx(X_HIGH, abs=1e-9)


def test_main_reads_the_named_file(write_wrdata, tmp_path, capsys):
    write_wrdata("other.txt", run_columns(np.zeros(len(CODES))))
    assert cdac.main([str(tmp_path), "--file", "other.txt"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["threshold_error_lsb"]) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("slots", [20, 74.5, 76.5])
def test_main_short_run_fails(write_wrdata, tmp_path, slots):
    write_wrdata("cdac.txt", run_columns(MAIN_ERRORS, end=START + slots * PERIOD))
    with pytest.raises(MeasurementError, match="outside"):
        cdac.main([str(tmp_path)])


def test_main_short_run_exits_nonzero(write_wrdata, tmp_path):
    write_wrdata("cdac.txt", run_columns(MAIN_ERRORS, end=START + 76.5 * PERIOD))
    result = run_module("measure.cdac", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "outside" in result.stderr


def test_main_bad_step_exits_nonzero(write_wrdata, tmp_path):
    write_wrdata("cdac.txt", run_columns(MAIN_ERRORS, step=-UNIT))
    result = run_module("measure.cdac", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "wrong way" in result.stderr


@pytest.mark.parametrize("name", ["v(topp)", "v(topn)", "v(xp)", "v(xn)"])
def test_main_missing_column_fails(write_wrdata, tmp_path, name):
    columns = run_columns(MAIN_ERRORS)
    del columns[name]
    write_wrdata("cdac.txt", columns)
    with pytest.raises(MeasurementError, match=re.escape(name)):
        cdac.main([str(tmp_path)])


def test_main_missing_column_exits_nonzero(write_wrdata, tmp_path):
    columns = run_columns(MAIN_ERRORS)
    del columns["v(xn)"]
    write_wrdata("cdac.txt", columns)
    result = run_module("measure.cdac", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "v(xn)" in result.stderr


def test_main_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        cdac.main([str(tmp_path)])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.cdac", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
