"""Tests of moving-input words against their held charge."""

import numpy as np
import pytest

from measure import moving
from measure.waveform import MeasurementError
from synthetic import chopped_lines, converter_columns, sampling_edges, run_module

PERIOD = 20e-9
LSB = 2 * 1.0 / 1024
GAIN = 0.6
COUNT = 8
EDGES = sampling_edges(COUNT, PERIOD)
# Alternate crossings, each sample 1.4 LSB further past its crossing than the last
HELDS = [(-1) ** index * (-0.5 + 1.4 * index) * LSB for index in range(COUNT)]
SLOPE = 3.6 * LSB / 1e-9


def source(time):
    """Differential input that passes each held value at its edge, moving away from zero."""
    time = np.asarray(time, dtype=float)
    value = np.zeros_like(time)
    bounds = [-np.inf] + list(0.5 * (EDGES[1:] + EDGES[:-1])) + [np.inf]
    for edge, held, start, stop in zip(EDGES, HELDS, bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        value[inside] = held + np.sign(held) * SLOPE * (time[inside] - edge)
    return value


def moving_run(word_errors=(0,) * COUNT, comparator=1.5 * LSB):
    """Chopped conversions of the moving input, each word that many half-LSBs off its chopped value."""
    samples = [{"held1": held, "held2": held, "offset1": comparator, "offset2": -comparator} for held in HELDS]
    time = converter_columns([0] * COUNT, PERIOD)["time"]
    lines, words = chopped_lines(time, EDGES, samples, PERIOD, GAIN)
    columns = converter_columns([word + error for word, error in zip(words, word_errors)], PERIOD)
    columns.update(lines)
    columns["v(vinp_source)"] = 0.5 + source(time) / 2
    columns["v(vinn_source)"] = 0.5 - source(time) / 2
    return columns


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_chopped_words_lie_within_half_an_lsb(write_wrdata, tmp_path, capsys):
    write_wrdata("moving.txt", moving_run())
    assert moving.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["error_lsb"]) <= 0.5
    assert float(figures["held1_3"]) == pytest.approx(512 - 3.7, abs=1e-3)
    assert float(figures["outward_slope0_lsb_per_ns"]) == pytest.approx(3.6, abs=0.01)


@pytest.mark.parametrize("index, error", [(2, 6), (5, -5), (7, 4)])
def test_a_wrong_first_decision_fails_the_row(write_wrdata, tmp_path, capsys, index, error):
    errors = [0] * COUNT
    errors[index] = error
    write_wrdata("moving.txt", moving_run(errors))
    assert moving.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["error_lsb"]) > 1.5
    assert float(figures[f"error{index}_lsb"]) == pytest.approx(error / 2, abs=0.5)


def test_fewer_words_than_the_bench_gives_fail(write_wrdata, tmp_path):
    write_wrdata("moving.txt", moving_run())
    with pytest.raises(MeasurementError, match="the bench gives 9"):
        moving.main([str(tmp_path), "--vref", "1.0", "--expect", "9"])


def test_missing_top_plate_fails(write_wrdata, tmp_path):
    columns = moving_run()
    del columns["v(xdut.x_core.topn)"]
    write_wrdata("moving.txt", columns)
    with pytest.raises(MeasurementError, match="topn"):
        moving.main([str(tmp_path), "--vref", "1.0"])


def test_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.moving", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
