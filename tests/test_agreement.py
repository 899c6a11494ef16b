"""Tests of the aperture delay and sine agreement."""

import numpy as np
import pytest

from measure import agreement
from measure.agreement import aperture_delay, frozen_input
from measure.waveform import MeasurementError
from synthetic import RISE, conversion_starts, converter_columns, sampling_edges, run_module

PERIOD = 20e-9
DELAY = 1.2e-9
AMPLITUDE = 0.9
FREQUENCY = 1e6
VCM = 0.4
RATIOS = {"p": 1.15, "n": 1.3}
SETTLE, HOLD = 2e-9, 7e-9
EDGES = sampling_edges(6, PERIOD)
# The first warm-up edge sits on a rising zero crossing and the second near a falling one
PHASE = -2 * np.pi * FREQUENCY * EDGES[0]


def source(time):
    """Differential sine at the source."""
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + PHASE)


def ideal(edges, delay=DELAY):
    """Ideal word of the input one delay before each edge."""
    return 1023 + 1024 * source(np.asarray(edges) - delay)


def agreement_run(errors=(0, 0, 0, 0), delay=DELAY, count=6, ratios=RATIOS):
    """A fast run whose bottom plates lag the sine by a delay and whose top plates follow them by 1/k.

    The bottom plates track until half a cycle after each sampling edge and then jump to the first trial,
    where the top plates no longer follow the bottom plates' ratio. VCM steps by 5 mV at each conversion's
    start. Two warm-up words come first, then one word per error, each that many half-LSB off its ideal.
    """
    edges = sampling_edges(count, PERIOD)
    offsets = [0, 0] + list(errors)
    words = [int(round(value)) + offset for value, offset in zip(ideal(edges, delay), offsets)]
    columns = converter_columns(words, PERIOD)
    time = columns["time"]
    columns["v(vinp_source)"] = 0.5 + source(time) / 2
    columns["v(vinn_source)"] = 0.5 - source(time) / 2
    common = VCM + 5e-3 * np.searchsorted(conversion_starts(count, PERIOD), time, side="right")
    for sign, side in ((1, "p"), (-1, "n")):
        bottom = 0.5 + sign * source(time - delay) / 2
        top = common.copy()
        for edge in edges:
            follow = (time >= edge) & (time < edge + PERIOD / 2)
            frozen = 0.5 + sign * source(edge - delay) / 2
            top[follow] = common[follow] + (bottom[follow] - frozen) / ratios[side]
            trial = (time >= edge + PERIOD / 2) & (time < edge + 22 * PERIOD - RISE / 2)
            top[trial] = common[trial] + sign * 0.2
            bottom[trial] = 0.5 + sign * 0.5
        columns[f"v(xdut.x_core.x_dac_{side}.bottom9)"] = bottom
        columns[f"v(xdut.x_core.top{side})"] = top
    columns["v(xdut.x_core.vcm)"] = common
    return columns


# Frozen input

@pytest.mark.parametrize("index", [0, 1, 3])
@pytest.mark.parametrize("delay", [DELAY, 0.5e-9])
def test_frozen_input_is_the_input_one_delay_before_the_edge(index, delay):
    data = agreement_run(delay=delay)
    frozen = frozen_input(data, EDGES[index], SETTLE, HOLD)
    assert frozen == pytest.approx(source(EDGES[index] - delay), abs=1e-9)


def test_frozen_input_reads_each_side_with_its_own_ratio():
    data = agreement_run(ratios={"p": 1.3, "n": 1.15})
    assert frozen_input(data, EDGES[0], SETTLE, HOLD) == pytest.approx(source(EDGES[0] - DELAY), abs=1e-9)
    data["v(xdut.x_core.x_dac_n.bottom9)"], data["v(xdut.x_core.x_dac_p.bottom9)"] = (
        data["v(xdut.x_core.x_dac_p.bottom9)"], data["v(xdut.x_core.x_dac_n.bottom9)"])
    data["v(xdut.x_core.topn)"], data["v(xdut.x_core.topp)"] = (
        data["v(xdut.x_core.topp)"], data["v(xdut.x_core.topn)"])
    assert frozen_input(data, EDGES[0], SETTLE, HOLD) == pytest.approx(-source(EDGES[0] - DELAY), abs=1e-9)


@pytest.mark.parametrize("side", ["p", "n"])
def test_top_plate_that_does_not_follow_fails(side):
    data = agreement_run()
    data[f"v(xdut.x_core.top{side})"] = data["v(xdut.x_core.vcm)"].copy()
    with pytest.raises(MeasurementError, match=f"the {side} top plate"):
        frozen_input(data, EDGES[0], SETTLE, HOLD)


# Delay

@pytest.mark.parametrize("slope", [2e6, -3e6])
@pytest.mark.parametrize("delay", [1.2e-9, 0.4e-9])
def test_aperture_delay_of_a_ramp(slope, delay):
    time = np.linspace(0, 100e-9, 201)
    ramp = 0.1 + slope * time
    edge = 41.3e-9
    assert aperture_delay(time, ramp, 0.1 + slope * (edge - delay), edge) == pytest.approx(delay, rel=1e-9)


def test_aperture_delay_of_a_still_input_fails():
    time = np.linspace(0, 100e-9, 201)
    with pytest.raises(MeasurementError, match="hardly moves"):
        aperture_delay(time, np.full_like(time, 0.3), 0.3, 41.3e-9)


# Whole run

def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("errors, largest", [
    ((3, -5, 1, 0), 2.5),
    ((-5, 3, 0, 1), 2.5),
    ((0, 1, 5, -3), 2.5),
    ((1, -1, -3, 7), 3.5),
])
def test_main_prints_figures(write_wrdata, tmp_path, capsys, errors, largest):
    write_wrdata("agreement.txt", agreement_run(errors))
    assert agreement.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = printed_figures(capsys)
    assert float(figures["warmup0_delay_ns"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["warmup1_delay_ns"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["aperture_delay_ns"]) == pytest.approx(1.2, abs=1e-3)
    expected = ideal(EDGES[2:])
    expected_errors = []
    for index, error in enumerate(errors):
        word = int(round(expected[index])) + error
        expected_errors.append((word - expected[index]) / 2)
        assert figures[f"word{index}"] == str(word)
        assert float(figures[f"ideal{index}"]) == pytest.approx(expected[index], abs=0.01)
        assert float(figures[f"error{index}_lsb"]) == pytest.approx(expected_errors[-1], abs=0.005)
    assert float(figures["sine_error_lsb"]) == pytest.approx(max(np.abs(expected_errors)), abs=0.005)
    # Rounding the ideal to a word leaves up to a quarter LSB
    assert float(figures["sine_error_lsb"]) == pytest.approx(largest, abs=0.25)
    assert "word4" not in figures


def test_main_measures_a_shorter_delay(write_wrdata, tmp_path, capsys):
    write_wrdata("agreement.txt", agreement_run(delay=0.5e-9))
    assert agreement.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = printed_figures(capsys)
    assert float(figures["aperture_delay_ns"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["ideal0"]) == pytest.approx(ideal(EDGES[2], 0.5e-9), abs=0.01)


def test_main_too_few_sampling_edges_fails(write_wrdata, tmp_path):
    write_wrdata("agreement.txt", agreement_run(errors=(0, 0, 0), count=5))
    with pytest.raises(MeasurementError, match="only 5 sampling edges"):
        agreement.main([str(tmp_path), "--vref", "1.0"])


@pytest.mark.parametrize("name", ["v(xdut.x_core.x_dac_n.bottom9)", "v(xdut.x_core.topp)", "v(xdut.x_core.vcm)",
                                  "v(d7)"])
def test_main_missing_column_fails(write_wrdata, tmp_path, name):
    columns = agreement_run()
    del columns[name]
    write_wrdata("agreement.txt", columns)
    with pytest.raises(MeasurementError, match=name.replace("(", "\\(").replace(")", "\\)")):
        agreement.main([str(tmp_path), "--vref", "1.0"])


def test_main_without_reference_fails(write_wrdata, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    write_wrdata("agreement.txt", agreement_run())
    with pytest.raises(MeasurementError, match="reference"):
        agreement.main([str(tmp_path)])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.agreement", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_main_still_top_plate_exits_nonzero(write_wrdata, tmp_path):
    columns = agreement_run()
    columns["v(xdut.x_core.topn)"] = columns["v(xdut.x_core.vcm)"].copy()
    write_wrdata("agreement.txt", columns)
    result = run_module("measure.agreement", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "top plate" in result.stderr
