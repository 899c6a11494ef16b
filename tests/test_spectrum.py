"""Tests of the SNDR, SFDR and ENOB measurements."""
import math

import numpy as np
import pytest

from synthetic import run_module
from measure import spectrum
from measure.spectrum import coherent_frequency, fft_figures, fit_figures, read_words
from measure.waveform import MeasurementError

LENGTH = 4096
CYCLES = 2047
AMPLITUDE = 511.9
QUANTIZATION_POWER = 1 / 12
IDEAL_SNDR = 6.02 * 10 + 1.76
INDEX = np.arange(LENGTH)
METHODS = [fit_figures, fft_figures]


def quantised(values):
    """Words of an ideal 10-bit quantiser for values in LSB from mid-scale, each word 2 * code."""
    return 2 * np.clip(np.floor(values) + 512, 0, 1023).astype(np.int64)


def tone(cycles, amplitude, phase=0.3):
    """Sine of a whole number of cycles over the record, in LSB."""
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / LENGTH + phase)


def expected_db(signal, noise):
    return 10 * math.log10(signal / noise)


def write_words(path, words, times=None):
    """Words file with a comment line, and a time column when times are given."""
    if times is None:
        lines = [str(word) for word in words]
    else:
        lines = [f"{word} {time:.9e}" for word, time in zip(words, times)]
    path.write_text("# words\n" + "\n".join(lines) + "\n")
    return path


# Coherent frequency

def test_coherent_frequency_fast_and_slow():
    # Both targets are exactly half the rate, so the count falls just below half the record
    assert coherent_frequency(2.4e6, 1.2e6, LENGTH) == (pytest.approx(2.4e6 * 2047 / 4096, rel=1e-12), 2047)
    assert coherent_frequency(100e3, 50e3, LENGTH) == (pytest.approx(100e3 * 2047 / 4096, rel=1e-12), 2047)


# 0.3 MHz lies midway between 511 and 513 cycles, and the lower count is taken
@pytest.mark.parametrize("target, cycles", [(1.0e6, 1707), (0.3e6, 511), (0.3005e6, 513)])
def test_coherent_frequency_picks_nearest_odd_count(target, cycles):
    frequency, count = coherent_frequency(2.4e6, target, LENGTH)
    assert count == cycles
    assert frequency == pytest.approx(2.4e6 * cycles / LENGTH, rel=1e-12)


@pytest.mark.parametrize("target, cycles", [(125.4, 127), (124.6, 123)])
def test_coherent_frequency_skips_common_factors(target, cycles):
    # 125 shares a factor with 1000, so the nearest of 123 and 127 wins
    assert coherent_frequency(1000.0, target, 1000)[1] == cycles


@pytest.mark.parametrize("target, cycles", [(100.0, 101), (104.2, 103)])
def test_coherent_frequency_takes_odd_counts_only(target, cycles):
    # 100 and 104 are prime to 1001 but even, and 99 and 105 share a factor with it
    assert coherent_frequency(1001.0, target, 1001)[1] == cycles


@pytest.mark.parametrize("target", [0.0, -1e3, 1.2001e6])
def test_coherent_frequency_outside_band_fails(target):
    with pytest.raises(MeasurementError, match="half the rate"):
        coherent_frequency(2.4e6, target, LENGTH)


def test_coherent_frequency_without_candidate_fails():
    with pytest.raises(MeasurementError, match="no odd cycle count"):
        coherent_frequency(2.4e6, 1e6, 2)


# Ideal quantiser

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("phase", [0.3, 1.1])
def test_ideal_full_scale_sine(method, phase):
    result = method(quantised(tone(CYCLES, AMPLITUDE, phase)))
    assert result["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert result["enob"] == pytest.approx(10, abs=0.05)
    assert result["bin"] == pytest.approx(CYCLES, abs=1e-4)
    assert result["amplitude_lsb"] == pytest.approx(AMPLITUDE, abs=0.1)
    assert result["noise_lsb"] ** 2 == pytest.approx(QUANTIZATION_POWER, rel=0.08)
    assert result["sfdr_db"] > 75


@pytest.mark.parametrize("method", METHODS)
def test_half_scale_sine_loses_6_db(method):
    result = method(quantised(tone(CYCLES, AMPLITUDE / 2)))
    assert result["sndr_db"] == pytest.approx(IDEAL_SNDR - 6.02, abs=0.3)
    assert result["amplitude_lsb"] == pytest.approx(AMPLITUDE / 2, abs=0.1)


# Distortion

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("second, third", [(-50, -56), (-56, -50)])
def test_harmonics(method, second, third):
    cycles = 401
    levels = {2 * cycles: second, 3 * cycles: third}
    values = tone(cycles, 500) + sum(tone(harmonic, 500 * 10 ** (dbc / 20), 1.0) for harmonic, dbc in levels.items())
    result = method(quantised(values))

    signal = 500 ** 2 / 2
    distortion = sum((500 * 10 ** (dbc / 20)) ** 2 / 2 for dbc in levels.values())
    assert result["bin"] == pytest.approx(cycles, abs=1e-4)
    assert result["sfdr_db"] == pytest.approx(50, abs=0.1)
    assert result["spur_bin"] == (2 * cycles if second > third else 3 * cycles)
    assert result["sndr_db"] == pytest.approx(expected_db(signal, distortion + QUANTIZATION_POWER), abs=0.2)


# Noise

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("sigma", [1.0, 4.0])
def test_white_noise(method, sigma):
    noise = np.random.default_rng(7).normal(0, sigma, LENGTH)
    result = method(quantised(tone(CYCLES, 480) + noise))
    expected = expected_db(480 ** 2 / 2, np.var(noise) + QUANTIZATION_POWER)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.15)
    assert result["noise_lsb"] == pytest.approx(math.sqrt(np.var(noise) + QUANTIZATION_POWER), rel=0.02)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("cycles", [1234.37, 40.62])
def test_record_that_is_not_coherent(method, cycles):
    noise = np.random.default_rng(11).normal(0, 2.0, LENGTH)
    result = method(quantised(tone(cycles, 450) + noise), "blackman-harris")
    expected = expected_db(450 ** 2 / 2, np.var(noise) + QUANTIZATION_POWER)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)
    if method is fit_figures:
        assert result["bin"] == pytest.approx(cycles, abs=1e-3)
    else:
        assert result["bin"] == round(cycles)


def test_rectangular_window_smears_a_record_that_is_not_coherent():
    assert fft_figures(quantised(tone(1234.37, 450)))["sndr_db"] < 40


# Bad records

@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("words, message", [
    (np.array([], dtype=int), "no words"),
    (np.full(63, 1023), "fewer than the 64"),
    (np.append(np.full(100, 1023), 2047), "outside"),
    (np.append(np.full(100, 1023), -1), "outside"),
    (np.append(np.full(100, 1023.0), 1023.5), "not an integer"),
    (np.append(np.full(100, 1023.0), np.nan), "not an integer"),
    (np.full(100, 1023), "no signal"),
])
def test_bad_record_fails(method, words, message):
    with pytest.raises(MeasurementError, match=message):
        method(words)


def test_unknown_window_fails():
    with pytest.raises(MeasurementError, match="unknown window"):
        fft_figures(quantised(tone(CYCLES, AMPLITUDE)), "hann")


def test_shortest_record_measures():
    index = np.arange(64)
    result = fft_figures(quantised(400 * np.sin(2 * np.pi * 7 * index / 64 + 0.3)))
    assert result["bin"] == 7


# Words file

def test_reads_words_and_comments(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("# record\n1023\n  # indented comment\n\n0\n2046\n")
    words, times = read_words(path)
    assert words.tolist() == [1023, 0, 2046]
    assert times is None


def test_reads_times(tmp_path):
    words, times = read_words(write_words(tmp_path / "words.txt", [5, 6, 7], [0.0, 1e-6, 2e-6]))
    assert words.tolist() == [5, 6, 7]
    assert times.tolist() == [0.0, 1e-6, 2e-6]


@pytest.mark.parametrize("text, message", [
    ("", "no words"),
    ("# comment only\n\n", "no words"),
    ("1023\n10x4\n", "not a word"),
    ("1023\n1023.0\n", "not a word"),
    ("1023\n2047\n", "outside"),
    ("1023\n-1\n", "outside"),
    ("1023 0\n1024 1e-6 5\n", "more than two columns"),
    ("1023 0\n1024\n", "some lines only"),
    ("1023 0\n1024 0\n", "do not increase"),
    ("1023 0\n1024 inf\n", "not finite"),
])
def test_garbled_words_file_fails(tmp_path, text, message):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_words(path)


def test_missing_words_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_words(tmp_path / "absent.txt")


# Command line

def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_both_methods(tmp_path, capsys):
    path = write_words(tmp_path / "words.txt", quantised(tone(CYCLES, AMPLITUDE)))
    assert spectrum.main([str(path), "--prefix", "sndr_fast"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert set(figures) == {f"sndr_fast{method}_{name}" for method in ("", "_fft")
                            for name in ("db", "sfdr_db", "enob", "bin")}
    assert figures["sndr_fast_db"] == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert figures["sndr_fast_fft_db"] == pytest.approx(IDEAL_SNDR, abs=0.3)
    assert figures["sndr_fast_fft_bin"] == CYCLES


def test_main_writes_spectrum(tmp_path):
    rate = 2.4e6
    path = write_words(tmp_path / "words.txt", quantised(tone(CYCLES, AMPLITUDE)), INDEX / rate)
    table = tmp_path / "spectrum.csv"
    result = run_module("measure.spectrum", str(path), "--csv", str(table))
    assert result.returncode == 0, result.stderr
    assert "sndr_db = " in result.stdout
    rows = table.read_text().splitlines()
    assert rows[0] == "bin,frequency_hz,power_dbfs"
    assert len(rows) == 1 + LENGTH // 2 + 1
    peak = rows[1 + CYCLES].split(",")
    assert float(peak[1]) == pytest.approx(CYCLES * rate / LENGTH, rel=1e-5)
    assert float(peak[2]) == pytest.approx(20 * math.log10(AMPLITUDE / 512), abs=0.01)


def test_main_refuses_record_that_is_not_coherent(tmp_path, capsys):
    path = write_words(tmp_path / "words.txt", quantised(tone(1234.37, 450)))
    with pytest.raises(MeasurementError, match="not coherent"):
        spectrum.main([str(path)])
    assert spectrum.main([str(path), "--window", "blackman-harris"]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["sndr_bin"] == pytest.approx(1234.37, abs=1e-3)


def test_main_refuses_uneven_times(tmp_path):
    times = np.delete(np.arange(LENGTH + 1), 100) / 2.4e6
    path = write_words(tmp_path / "words.txt", quantised(tone(CYCLES, AMPLITUDE)), times)
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        spectrum.main([str(path)])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("# nothing\n", "no words"),
    ("1023\n1023\nabc\n", "not a word"),
    ("1023\n3000\n", "outside"),
    ("1023\n1000\n" * 31, "fewer than the 64"),
])
def test_main_bad_file_exits_nonzero(tmp_path, text, message):
    path = tmp_path / "words.txt"
    if text is not None:
        path.write_text(text)
    result = run_module("measure.spectrum", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
