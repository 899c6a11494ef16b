"""Tests of the aperture delay and sine agreement."""

import numpy as np
import pytest

from measure import agreement
from measure.agreement import crossing_delays, path_held
from measure.waveform import MeasurementError
from synthetic import chopped_lines, converter_columns, digital, sampling_edges, run_module

PERIOD = 20e-9
LSB = 2 * 1.0 / 1024
GAIN = 0.6
DELAY = 1.2e-9
AMPLITUDE = 0.9
FREQUENCY = 15 / 32 / (24 * PERIOD)
VCM = 0.3
COUNT = 6
EDGES = sampling_edges(COUNT, PERIOD)
# The first sample sits on a rising zero crossing of the held input and the second near a falling one
ZERO = EDGES[0] - DELAY


def source(time):
    """Differential sine at the source."""
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (np.asarray(time) - ZERO))


def agreement_run(delay=DELAY, path=1.1e-9, held_error=0.0, word_errors=(0, 0, 0, 0), comparator=2.5 * LSB):
    """A fast run of chopped conversions of the sine and the input path alone beside it.

    The converter holds the source one delay before each edge, plus held_error at the two crossings, and the
    path alone lags by its own delay. Each measured word is that many half-LSBs off its chopped value.
    """
    helds = [float(source(edge - delay)) + (held_error if index in (0, 1) else 0.0)
             for index, edge in enumerate(EDGES)]
    samples = [{"held1": held, "held2": held, "offset1": comparator, "offset2": -comparator} for held in helds]
    time = converter_columns([0] * COUNT, PERIOD)["time"]
    lines, words = chopped_lines(time, EDGES, samples, PERIOD, GAIN)
    words = words[:2] + [word + error for word, error in zip(words[2:], word_errors)]
    columns = converter_columns(words, PERIOD)
    columns.update(lines)
    columns["v(vinp_source)"] = 0.5 + source(time) / 2
    columns["v(vinn_source)"] = 0.5 - source(time) / 2

    # Input path alone: the DAC at the first trial code from 12 ns after each edge and bit 8 from 16 ns
    columns["v(path_sample_top)"] = digital(time, [(edge - PERIOD, edge - 1e-9) for edge in EDGES])
    difference = np.zeros_like(time)
    for edge in EDGES:
        held = float(source(edge - path))
        difference[(time >= edge + 12e-9) & (time < edge + 16e-9)] = -GAIN * held
        difference[(time >= edge + 16e-9) & (time < edge + 22e-9)] = -GAIN * (held - 0.5)
    columns["v(xpath.topp)"] = VCM + difference / 2
    columns["v(xpath.topn)"] = VCM - difference / 2
    return columns


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


# Held input of the path alone

@pytest.mark.parametrize("held", [-0.31, 0.0, 0.42])
def test_path_held_from_its_top_plates(held):
    time = np.linspace(0, 40e-9, 4001)
    difference = np.where(time < 16e-9, -0.7 * held, -0.7 * (held - 0.5))
    data = {"time": time, "v(xpath.topp)": VCM + difference / 2, "v(xpath.topn)": VCM - difference / 2}
    assert path_held(data, 0.0, 1.0) == pytest.approx(held, abs=1e-9)


def test_path_without_its_dac_step_fails():
    time = np.linspace(0, 40e-9, 4001)
    data = {"time": time, "v(xpath.topp)": np.full_like(time, VCM), "v(xpath.topn)": np.full_like(time, VCM)}
    with pytest.raises(MeasurementError, match="attenuation"):
        path_held(data, 0.0, 1.0)


# Delay at the two crossings

def test_crossing_delays_cancel_a_dc_error():
    time = np.linspace(0, 2e-6, 200001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    for edges in ([0.5e-6 + 1e-9, 1e-6 + 1e-9], [1e-6 + 1e-9, 1.5e-6 + 1e-9]):
        helds = [float(np.sin(2 * np.pi * 1e6 * (edge - 1e-9))) + 0.01 for edge in edges]
        delay, error = crossing_delays(time, wave, helds, edges)
        assert delay == pytest.approx(1e-9, rel=1e-3)
        assert error == pytest.approx(0.01, rel=1e-3)


def test_crossings_of_one_direction_fail():
    time = np.linspace(0, 2e-6, 200001)
    wave = np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasurementError, match="same direction"):
        crossing_delays(time, wave, [0.0, 0.0], [0.5e-6, 1.5e-6])


# Whole run

def test_main_agreeing_delays(write_wrdata, tmp_path, capsys):
    write_wrdata("agreement.txt", agreement_run())
    assert agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["aperture_delay_ns"]) == pytest.approx(1.2, abs=2e-3)
    assert float(figures["path_delay_ns"]) == pytest.approx(1.1, abs=2e-3)
    assert float(figures["midscale_error_lsb"]) == pytest.approx(0.0, abs=2e-3)
    assert float(figures["sine_error_lsb"]) <= 0.5
    assert "word3" in figures and "word4" not in figures


@pytest.mark.parametrize("path", [0.9e-9, 1.5e-9])
def test_main_disagreeing_delays_fail(write_wrdata, tmp_path, path):
    write_wrdata("agreement.txt", agreement_run(path=path))
    with pytest.raises(MeasurementError, match="differ by more than 0.2 ns"):
        agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"])


@pytest.mark.parametrize("error", [-0.4, 0.7])
def test_main_dc_error_shows_as_midscale_error(write_wrdata, tmp_path, capsys, error):
    write_wrdata("agreement.txt", agreement_run(held_error=error * LSB))
    assert agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["aperture_delay_ns"]) == pytest.approx(1.2, abs=5e-3)
    assert float(figures["midscale_error_lsb"]) == pytest.approx(error, abs=0.02)


def test_main_word_error_shows_in_the_sine_error(write_wrdata, tmp_path, capsys):
    write_wrdata("agreement.txt", agreement_run())
    assert agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"]) == 0
    clean = figures_of(capsys.readouterr().out)
    write_wrdata("agreement.txt", agreement_run(word_errors=(0, 0, 7, 0)))
    assert agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["error2_lsb"]) == pytest.approx(float(clean["error2_lsb"]) + 3.5, abs=1e-3)
    assert float(figures["sine_error_lsb"]) == pytest.approx(abs(float(figures["error2_lsb"])), abs=1e-3)


@pytest.mark.parametrize("name", ["v(xpath.topn)", "v(path_sample_top)", "v(xdut.x_core.topp)", "v(xdut.dp3)"])
def test_main_missing_column_fails(write_wrdata, tmp_path, name):
    columns = agreement_run()
    del columns[name]
    write_wrdata("agreement.txt", columns)
    with pytest.raises(MeasurementError, match=name.replace("(", "\\(").replace(")", "\\)")):
        agreement.main([str(tmp_path), "--vref", "1.0", "--transistors-only"])


def test_main_fewer_samples_fail(write_wrdata, tmp_path):
    columns = agreement_run()
    late = columns["time"] > EDGES[5]
    columns["v(done)"][late] = 0.0
    write_wrdata("agreement.txt", columns)
    result = run_module("measure.agreement", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert "the bench gives 6" in result.stderr


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.agreement", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


# Model half

def test_model_words_fall_on_the_transistors_effective_instants(tmp_path):
    from measure.conversion import ideal_word
    from measure.icarus import IDEAL_PARAMETERS
    from measure.model import convert_sine, read_parameters

    parameters = read_parameters(IDEAL_PARAMETERS)
    frequency, amplitude, zero = 15 / 32 * 2.4e6, 0.9, 401e-9
    _, instants = convert_sine(tmp_path, IDEAL_PARAMETERS, "fast", frequency, amplitude, 6, noise=False)
    edges = [instant + 5.3e-9 for instant in instants[2:]]
    delay = 1.7e-9
    words = agreement.model_words(tmp_path, parameters, IDEAL_PARAMETERS, (frequency, amplitude, zero), edges,
                                  delay, 6)
    slopes = []
    for word, edge in zip(words, edges):
        held = amplitude * np.sin(2 * np.pi * frequency * (edge - delay - zero))
        slopes.append(abs(np.cos(2 * np.pi * frequency * (edge - delay - zero))))
        assert abs(int(word) - ideal_word(held, 1.0)) / 2 <= 0.55
    assert max(slopes) > 0.7
