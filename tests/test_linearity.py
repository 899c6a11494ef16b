"""Tests of DNL and INL by code density."""
import numpy as np
import pytest

from synthetic import run_module
from measure import linearity as linearity_module
from measure.linearity import linearity
from measure.waveform import MeasurementError

# Transitions into codes 1 to 1023, in LSB from mid-scale
IDEAL = np.arange(1, 1024) - 512.0
SINE_LENGTH = 2 ** 18
SINE_CYCLES = 2 ** 17 - 1


def transitions(shifts=None):
    """Ideal transitions with some moved, keyed by the code they lead into."""
    levels = IDEAL.copy()
    for code, shift in (shifts or {}).items():
        levels[code - 1] += shift
    return levels


def codes(values, levels):
    return np.searchsorted(levels, values, side="right")


def words(values, levels=IDEAL, offset=0.0):
    """Words as the sum of the two chopped codes, with an offset in LSB added to one and taken from the other.

    With no offset every word is 2 * code.
    """
    return codes(values + offset, levels) + codes(values - offset, levels)


def ramp(per_lsb):
    """Ramp from 1 LSB beyond one end to 1 LSB beyond the other, per_lsb samples to the LSB, none on a whole LSB."""
    return -513 + (np.arange(1026 * per_lsb) + 0.5) / per_lsb


def sine(amplitude=520.0, offset=3.0):
    """Coherent sine with equally spaced phases, overdriving both ends by default."""
    index = np.arange(SINE_LENGTH)
    return offset + amplitude * np.sin(2 * np.pi * SINE_CYCLES * index / SINE_LENGTH + 0.2)


def at(result, key, code):
    return result[key][list(result["codes"]).index(code)]


# Ramp

def test_ideal_ramp():
    result = linearity(words(ramp(16)), "ramp")
    assert result["codes"].tolist() == list(range(1, 1023))
    assert np.allclose(result["dnl"], 0, atol=1e-9)
    assert np.allclose(result["inl"], 0, atol=1e-9)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_ramp_with_one_wide_code(shift):
    # Moving the transition into code 301 widens code 300 and narrows 301 by the same amount
    result = linearity(words(ramp(16), transitions({301: shift})), "ramp")
    assert at(result, "dnl", 300) == pytest.approx(shift, abs=1e-9)
    assert at(result, "dnl", 301) == pytest.approx(-shift, abs=1e-9)
    assert at(result, "dnl", 299) == pytest.approx(0, abs=1e-9)
    assert at(result, "dnl", 302) == pytest.approx(0, abs=1e-9)
    assert at(result, "inl", 300) == pytest.approx(0, abs=1e-9)
    assert at(result, "inl", 301) == pytest.approx(shift, abs=1e-9)
    assert at(result, "inl", 302) == pytest.approx(0, abs=1e-9)
    assert result["dnl_max"] == pytest.approx(abs(shift), abs=1e-9)
    assert result["dnl_min"] == pytest.approx(-abs(shift), abs=1e-9)
    assert result["inl_max"] == pytest.approx(max(shift, 0), abs=1e-9)
    assert result["inl_min"] == pytest.approx(min(shift, 0), abs=1e-9)


@pytest.mark.parametrize("first, second", [(200, 700), (700, 200)])
def test_ramp_extremes_in_either_order(first, second):
    # Code first is 1.6 LSB wide with two 0.7 LSB codes after it, code second is 0.75 LSB with 1.25 after it
    levels = transitions({first + 1: 0.6, first + 2: 0.3, second + 1: -0.25})
    result = linearity(words(ramp(20), levels), "ramp")
    assert result["dnl_max"] == pytest.approx(0.6, abs=1e-9)
    assert result["dnl_min"] == pytest.approx(-0.3, abs=1e-9)
    assert result["inl_max"] == pytest.approx(0.6, abs=1e-9)
    assert result["inl_min"] == pytest.approx(-0.25, abs=1e-9)
    assert result["codes"][np.argmax(result["dnl"])] == first
    assert at(result, "dnl", second) == pytest.approx(-0.25, abs=1e-9)
    assert at(result, "dnl", second + 1) == pytest.approx(0.25, abs=1e-9)
    assert at(result, "inl", first + 2) == pytest.approx(0.3, abs=1e-9)


def test_chopped_offset_that_steps_along_the_range():
    # The offset steps at the centre of code 611, and the middle of each odd word stays on the transition
    values = ramp(20)
    result = linearity(words(values, offset=np.where(values < 99.5, 0.4, 0.1)), "ramp")
    assert np.allclose(result["dnl"], 0, atol=1e-9)
    assert np.allclose(result["inl"], 0, atol=1e-9)


def test_ramp_gain_and_offset_are_no_error():
    result = linearity(words(1.1 * ramp(16) + 7.3), "ramp")
    assert np.allclose(result["dnl"], 0, atol=0.08)
    assert np.allclose(result["inl"], 0, atol=0.08)


# Sine

@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3], ids=["2 * code", "chopped +0.3", "chopped -0.3"])
def test_ideal_quantiser_arcsine(offset):
    values = sine()
    result = linearity(words(values, offset=offset), "sine")
    assert result["codes"].tolist() == list(range(1, 1023))
    assert np.max(np.abs(result["dnl"])) < 0.02
    assert np.max(np.abs(result["inl"])) < 0.02
    if offset:
        # The odd words between the chopped codes are 0.6 LSB wide
        odd = np.count_nonzero(words(values, offset=offset) % 2)
        assert 0.3 * SINE_LENGTH < odd < 0.7 * SINE_LENGTH


def test_sine_with_one_wide_code():
    result = linearity(words(sine(), transitions({301: 0.5})), "sine")
    assert at(result, "dnl", 300) == pytest.approx(0.5, abs=0.03)
    assert at(result, "dnl", 301) == pytest.approx(-0.5, abs=0.03)
    assert at(result, "inl", 301) == pytest.approx(0.5, abs=0.03)
    assert at(result, "inl", 302) == pytest.approx(0, abs=0.03)


def test_sine_short_of_full_scale():
    # The record's own lowest and highest codes become the end codes
    result = linearity(words(sine(amplitude=300.0, offset=0.0)), "sine")
    assert result["codes"][0] == 213
    assert result["codes"][-1] == 810
    assert np.max(np.abs(result["dnl"])) < 0.02


def test_sine_read_as_ramp_is_far_off():
    assert linearity(words(sine()), "ramp")["dnl_max"] > 1


# Bad records

@pytest.mark.parametrize("record, message", [
    (np.array([], dtype=int), "no words"),
    (np.full(63, 1023), "fewer than the 64"),
    (np.append(np.arange(100), 2047), "outside"),
    (np.append(np.arange(100), -2), "outside"),
    (np.append(np.arange(100), 3.5), "not an integer"),
    (np.repeat([1020, 1022, 1024, 1026], 30), "fewer than 3"),
    (np.full(100, 1023), "fewer than 3"),
    (np.repeat([100, 900], 50), "do not rise"),
])
def test_bad_record_fails(record, message):
    with pytest.raises(MeasurementError, match=message):
        linearity(record)


def test_unknown_input_fails():
    with pytest.raises(MeasurementError, match="unknown input"):
        linearity(words(ramp(4)), "triangle")


# Command line

def write_words(path, record):
    path.write_text("# words\n" + "\n".join(str(word) for word in record) + "\n")
    return path


def test_main_prints_extremes(tmp_path, capsys):
    path = write_words(tmp_path / "words.txt", words(ramp(16), transitions({301: 0.5})))
    table = tmp_path / "linearity.csv"
    assert linearity_module.main([str(path), "--input", "ramp", "--csv", str(table)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {name: float(value) for name, value in printed.items()} == {
        "dnl_max_lsb": pytest.approx(0.5, abs=1e-4),
        "dnl_min_lsb": pytest.approx(-0.5, abs=1e-4),
        "inl_max_lsb": pytest.approx(0.5, abs=1e-4),
        "inl_min_lsb": pytest.approx(0, abs=1e-4),
    }
    rows = table.read_text().splitlines()
    assert rows[0] == "code,dnl_lsb,inl_lsb"
    assert len(rows) == 1 + 1022
    assert rows[300].split(",") == ["300", "0.50000", "0.00000"]
    assert rows[301].split(",") == ["301", "-0.50000", "0.50000"]


def test_main_takes_a_sine_by_default(tmp_path):
    path = write_words(tmp_path / "words.txt", words(sine()))
    result = run_module("measure.linearity", str(path))
    assert result.returncode == 0, result.stderr
    assert abs(float(dict(line.split(" = ") for line in result.stdout.splitlines())["dnl_max_lsb"])) < 0.02


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no words"),
    ("1023\n1024\n1O25\n", "not a word"),
    ("1023\n2047\n", "outside"),
    ("1023\n1024\n" * 20, "fewer than the 64"),
])
def test_main_bad_file_exits_nonzero(tmp_path, text, message):
    path = tmp_path / "words.txt"
    if text is not None:
        path.write_text(text)
    result = run_module("measure.linearity", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_ends_leave_out_saturated_codes():
    result = linearity(words(sine()), "sine", ends=8)
    assert result["codes"][0] == 9
    assert result["codes"][-1] == 1014
    assert abs(result["dnl_max"]) < 0.1
