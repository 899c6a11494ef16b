"""Tests of the whole-converter measurements."""

import numpy as np
import pytest

from measure import conversion
from measure.conversion import (analog_power, bias_pin_power, clock_period, converter_results, decode_words, error_lsb,
                                ideal_word, mean_power, reference_voltage, sampling_edge, vref_deviation, worst)
from measure.waveform import MeasurementError
from synthetic import RISE, VDD, conversion_starts, converter_columns, digital, run_module

PERIOD = 20e-9
LSB = 2 * 1.0 / 1024


def synthetic_run(words, differentials, vref_at_latch=(), bit_levels=None):
    """Columns of a converter run, one 24-cycle conversion per word, starting at cycle 2."""
    columns = converter_columns(words, PERIOD)
    time = columns["time"]
    starts = conversion_starts(len(words), PERIOD)
    done = starts + 24 * PERIOD
    latch = [start + k * PERIOD for start in starts for k in list(range(2, 13)) + list(range(14, 24))]
    columns["v(xdut.latch)"] = digital(time, [(t, t + PERIOD / 2) for t in latch])
    if bit_levels:
        for bit, level in bit_levels.items():
            columns[f"v(d{bit})"] = np.full_like(time, level)

    # Each input level applied during the previous conversion
    step_times = starts[1:] - 12 * PERIOD
    differential = np.full_like(time, differentials[0])
    for t, value in zip(step_times, differentials[1:]):
        differential[time >= t] = value
    columns["v(vinp_source)"] = 0.5 + differential / 2
    columns["v(vinn_source)"] = 0.5 - differential / 2

    # VREF dips and bumps on chosen LATCH edges
    vref = np.ones_like(time)
    for index, deviation in vref_at_latch:
        edge = latch[index] + RISE / 2
        vref += deviation * np.clip(1 - np.abs(time - edge) / (2 * RISE), 0, 1)
    columns["v(vref)"] = vref

    # Supply current high in the warm-up, after the last DONE and for 100 ns of the first whole sample
    supply = np.full_like(time, -100e-6)
    supply[time < done[0] - 4 * PERIOD] = -300e-6
    supply[time > done[-1] + PERIOD] = -500e-6
    step = PERIOD / 20
    supply[(time > done[0] + 5 * PERIOD - step / 2) & (time < done[0] + 10 * PERIOD - step / 2)] = -160e-6
    columns["v(ibias)"] = np.full_like(time, 0.7)
    columns["i(vdda)"] = supply
    columns["i(vref_source)"] = np.full_like(time, -10e-6)
    columns["i(vibias_sense)"] = np.full_like(time, 1e-6)
    return columns


def centre(code):
    """Differential input at the centre of a 10-bit code, whose ideal word is twice the code."""
    return (code - 511.5) * LSB


# Words

def test_decode_words_bit_order_and_edges():
    words = [0b10110011010, 0b00001100101, 2046]
    data = synthetic_run(words, [0.0] * 3)
    decoded = decode_words(data, VDD / 2)
    assert [word for _, word in decoded] == words
    done = PERIOD * (26 + 24 * np.arange(3)) + RISE / 2
    assert np.allclose([rise for rise, _ in decoded], done, rtol=0, atol=1e-15)


def test_bit_halfway_fails():
    data = synthetic_run([5, 6], [0.0, 0.0], bit_levels={4: 0.55})
    with pytest.raises(MeasurementError, match="d4"):
        decode_words(data, VDD / 2)


def test_no_done_pulses_fail():
    data = synthetic_run([5, 6], [0.0, 0.0])
    data["v(done)"] = np.zeros_like(data["time"])
    assert decode_words(data, VDD / 2) == []
    with pytest.raises(MeasurementError, match="only 0 words"):
        converter_results(data, 1.0, warmup=0)


# Ideal word and error

@pytest.mark.parametrize("differential, reference, word", [
    (0.0, 1.0, 1023.0),
    (0.5, 1.0, 1535.0),
    (-0.5, 1.0, 511.0),
    (0.25, 0.5, 1535.0),
    (centre(972), 1.0, 1944.0),
])
def test_ideal_word(differential, reference, word):
    assert ideal_word(differential, reference) == pytest.approx(word, abs=1e-9)


def test_error_in_lsb():
    assert error_lsb(1030, 1023.0) == 3.5
    assert error_lsb(1016, 1023.0) == -3.5


@pytest.mark.parametrize("values, expected", [
    ([0.2, -0.9, 0.5], (1, -0.9)),
    ([0.5, -0.9, 0.2], (1, -0.9)),
    ([-0.3, 0.8], (1, 0.8)),
    ([0.8, -0.3], (0, 0.8)),
])
def test_worst_takes_largest_magnitude(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst([])


# Timing

def test_clock_period():
    time = np.linspace(0, 100e-9, 1001)
    clock = digital(time, [(t, t + 5e-9) for t in np.arange(10e-9, 90e-9, 10e-9)])
    assert clock_period(time, clock, VDD / 2) == pytest.approx(10e-9, rel=1e-9)


def test_clock_period_needs_three_edges():
    time = np.linspace(0, 100e-9, 1001)
    clock = digital(time, [(20e-9, 30e-9), (60e-9, 70e-9)])
    with pytest.raises(MeasurementError):
        clock_period(time, clock, VDD / 2)


def test_sampling_edge_takes_the_last_edge_before_the_conversion():
    edges = np.array([10.0, 50.0, 90.0])
    assert sampling_edge(edges, 72.0, 1.0) == 50.0
    assert sampling_edge(edges, 80.0, 1.0) == 50.0


@pytest.mark.parametrize("edges, done", [
    (np.array([10.0, 50.0]), 55.0),
    (np.array([]), 55.0),
])
def test_sampling_edge_missing_fails(edges, done):
    with pytest.raises(MeasurementError):
        sampling_edge(edges, done, 1.0)


# Power

def test_mean_power_of_a_ramp_between_samples():
    time = np.arange(6.0)
    assert mean_power(time, time.copy(), 1.25, 3.75) == pytest.approx(2.5, abs=1e-12)


def test_mean_power_of_a_pulse():
    time = np.array([0.0, 1.0, 1.0, 3.0, 3.0, 10.0])
    power = np.array([0.0, 0.0, 4e-6, 4e-6, 0.0, 0.0])
    assert mean_power(time, power, 0.5, 4.5) == pytest.approx(2e-6, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(3.0, 3.0), (4.0, 2.0), (-1.0, 2.0), (2.0, 6.0)])
def test_mean_power_bad_window_fails(start, stop):
    with pytest.raises(MeasurementError):
        mean_power(np.arange(6.0), np.ones(6), start, stop)


def test_analog_power_signs():
    data = synthetic_run([5, 6], [0.0, 0.0])
    start, stop = PERIOD * 37, PERIOD * 48
    assert analog_power(data, start, stop) == pytest.approx(120e-6 + 10e-6, rel=1e-9)
    assert bias_pin_power(data, start, stop) == pytest.approx(0.7e-6, rel=1e-9)


# VREF

@pytest.mark.parametrize("first, second", [(-3.5e-3, 2e-3), (2e-3, -3.5e-3)])
def test_vref_deviation_at_latch_edges(first, second):
    data = synthetic_run([5, 6], [0.0, 0.0], vref_at_latch=[(4, first), (25, second)])
    between = (data["time"] > PERIOD * 40.6) & (data["time"] < PERIOD * 40.9)
    data["v(vref)"][between] -= 8e-3
    assert vref_deviation(data, 1.0, VDD / 2) == pytest.approx(3.5e-3, rel=1e-6)


def test_vref_deviation_without_latch_fails():
    data = synthetic_run([5, 6], [0.0, 0.0])
    data["v(xdut.latch)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError, match="LATCH"):
        vref_deviation(data, 1.0, VDD / 2)


# Reference

def test_reference_from_argument_or_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    assert reference_voltage("1.0") == 1.0
    assert reference_voltage(None) == 0.9


@pytest.mark.parametrize("value", [None, "0", "-1.0", "nan", "inf", "abc"])
def test_bad_reference_fails(monkeypatch, value):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(MeasurementError):
        reference_voltage(value)


# Whole run

def test_converter_results_match_inputs():
    codes = [100, 358, 665, 972]
    data = synthetic_run([2 * code for code in codes], [centre(code) for code in codes])
    results, words, period = converter_results(data, 1.0, warmup=1)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert len(words) == 4
    assert [result["word"] for result in results] == [716, 1330, 1944]
    assert [result["ideal"] for result in results] == pytest.approx([716, 1330, 1944], abs=1e-6)
    assert results[0]["edge"] == pytest.approx(PERIOD * 27 + RISE / 2, rel=1e-9)


def test_input_taken_one_aperture_before_the_edge():
    codes = [100, 358, 665]
    data = synthetic_run([2 * code for code in codes], [0.0] * 3)
    differential = -0.2 + 2e5 * data["time"]
    data["v(vinp_source)"] = 0.5 + differential / 2
    data["v(vinn_source)"] = 0.5 - differential / 2
    results, _, _ = converter_results(data, 1.0, warmup=1, aperture=10e-9)
    edge = PERIOD * 27 + RISE / 2
    assert results[0]["ideal"] == pytest.approx(1023 + 1024 * (-0.2 + 2e5 * (edge - 10e-9)), abs=1e-6)


@pytest.mark.parametrize("expect", [2, 4])
def test_word_count_unlike_the_bench_fails(expect):
    codes = [100, 358, 665, 972]
    data = synthetic_run([2 * code for code in codes], [centre(code) for code in codes])
    with pytest.raises(MeasurementError, match=f"3 words after the warm-up, the bench gives {expect}"):
        converter_results(data, 1.0, warmup=1, expect=expect)


def test_main_stops_after_the_first_word_fails(write_wrdata, tmp_path):
    write_wrdata("conversion.txt", synthetic_run([200, 716, 1330, 1944, 2000], [0.0] * 5))
    data_words = run_module("measure.conversion", str(tmp_path), "--vref", "1.0", "--warmup", "2")
    assert data_words.returncode == 1
    assert "3 words after the warm-up, the bench gives 4" in data_words.stderr


def test_fewer_words_than_warmup_fails():
    data = synthetic_run([5, 6], [0.0, 0.0])
    with pytest.raises(MeasurementError, match="warm-up"):
        converter_results(data, 1.0, warmup=2)


def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    codes = [100, 358, 665, 972]
    words = [200, 716 + 3, 1330 - 5, 1944 + 1]
    write_wrdata("conversion.txt", synthetic_run(words, [centre(code) for code in codes],
                                                 vref_at_latch=[(6, -2.5e-3), (12, 1.5e-3)]))
    assert conversion.main([str(tmp_path), "--vref", "1.0", "--warmup", "1", "--expect", "3"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed)
    assert [figures[f"word{index}"] for index in range(3)] == ["719", "1325", "1945"]
    assert [figures[f"error{index}_lsb"] for index in range(3)] == ["1.500", "-2.500", "0.500"]
    assert float(figures["ideal1"]) == pytest.approx(1330, abs=1e-3)
    assert float(figures["error_lsb"]) == 2.5
    assert float(figures["power_uw"]) == pytest.approx(130 + 60 * 1.2 * 100 / (3 * 24 * 20), abs=1e-4)
    assert float(figures["ibias_pin_uw"]) == pytest.approx(0.7, abs=1e-4)
    assert float(figures["vref_deviation_mv"]) == pytest.approx(2.5, abs=1e-4)
    assert "word3" not in figures


@pytest.mark.parametrize("first, error", [(200 + 408, "204.0000"), (200 - 41, "20.5000"), (201, "0.5000")])
def test_main_judges_the_first_word_after_reset(write_wrdata, tmp_path, capsys, first, error):
    codes = [100, 358, 665]
    words = [first, 716, 1330]
    write_wrdata("conversion.txt", synthetic_run(words, [centre(code) for code in codes]))
    assert conversion.main([str(tmp_path), "--vref", "1.0", "--warmup", "1", "--expect", "2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["first_word"] == str(first)
    assert float(figures["first_ideal"]) == pytest.approx(200, abs=1e-3)
    assert figures["first_error_lsb"] == error
    assert figures["error_lsb"] == "0.0000"


def test_main_without_warmup_judges_every_word(write_wrdata, tmp_path, capsys):
    codes = [100, 358, 665]
    write_wrdata("conversion.txt", synthetic_run([2 * code + 3 for code in codes], [centre(code) for code in codes]))
    assert conversion.main([str(tmp_path), "--vref", "1.0", "--warmup", "0", "--expect", "3"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [figures[f"error{index}_lsb"] for index in range(3)] == ["1.500"] * 3
    assert figures["first_word"] == "203"
    assert figures["first_error_lsb"] == "1.5000"
    assert float(figures["power_uw"]) > 0


# Steps across the range

STEP_CODES = [972 - 1 / 3, 51 + 1 / 3, 965 + 1 / 3, 58 - 1 / 3]


def held_codes(kept):
    """Codes that a converter holds when its held charge keeps a fraction of the previous sample."""
    held, previous = [], 511.5
    for code in STEP_CODES:
        held.append(code + kept * (previous - code))
        previous = held[-1]
    return held


@pytest.mark.parametrize("kept, met", [(0.0, True), (0.004, False)])
def test_step_bench_fails_a_held_charge_that_keeps_the_previous_sample(write_wrdata, tmp_path, capsys, kept, met):
    words = [int(round(2 * code)) for code in held_codes(kept)]
    write_wrdata("conversion.txt", synthetic_run(words, [centre(code) for code in STEP_CODES]))
    assert conversion.main([str(tmp_path), "--vref", "1.0", "--warmup", "0", "--expect", "4"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (float(figures["error_lsb"]) <= 1.5) == met


def test_main_without_reference_fails(write_wrdata, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    write_wrdata("conversion.txt", synthetic_run([5, 6, 7], [0.0] * 3))
    with pytest.raises(MeasurementError, match="reference"):
        conversion.main([str(tmp_path)])


def test_main_missing_current_fails(write_wrdata, tmp_path):
    columns = synthetic_run([5, 6, 7], [0.0] * 3)
    del columns["i(vibias_sense)"]
    write_wrdata("conversion.txt", columns)
    with pytest.raises(MeasurementError, match="i\\(vibias_sense\\)"):
        conversion.main([str(tmp_path), "--vref", "1.0", "--warmup", "1", "--expect", "2"])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.conversion", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr
