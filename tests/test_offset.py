"""Tests of the front-end offset over both chop phases."""

import numpy as np
import pytest

from measure import offset
from measure.offset import dac_code, phase_results, residue
from measure.waveform import MeasurementError
from synthetic import VDD, conversion_starts, converter_columns, digital, sampling_edges, run_module

PERIOD = 20e-9
LSB = 2 * 1.0 / 1024
VCM = 0.45
FIRST_TRIAL = 512
BUSY = 0b1010101010
IDLE_RESIDUE = 0.02

# One warm-up, then four inputs half an LSB apart around zero
DIFFERENTIALS = [0.3, -0.375 * LSB, -0.125 * LSB, 0.125 * LSB, 0.375 * LSB]
CODE1 = [820, 514, 515, 514, 515]
CODE2 = [819, 509, 508, 509, 509]
RESIDUE1 = [0.0, 0.4e-3, -0.7e-3, 1.1e-3, -0.2e-3]
RESIDUE2 = [0.0, -0.9e-3, 0.3e-3, -0.5e-3, 0.8e-3]


def offset_run(code1=CODE1, code2=CODE2, words=None):
    """Columns of a run whose P-side DAC lines hold each conversion's code only while the logic holds it.

    After the sampling edge the lines show a busy trial code, code 1 from 10.5 to 11.5 cycles, the busy code
    again, then code 2 from 21.5 cycles to the next track, when the first trial returns.
    """
    count = len(code1)
    if words is None:
        words = [first + second for first, second in zip(code1, code2)]
    columns = converter_columns(words, PERIOD)
    time = columns["time"]
    edges = sampling_edges(count, PERIOD)

    segments = [(-np.inf, edges[0], FIRST_TRIAL)]
    following = list(edges[1:]) + [np.inf]
    for edge, after, first, second in zip(edges, following, code1, code2):
        segments += [(edge, edge + 10.5 * PERIOD, BUSY),
                     (edge + 10.5 * PERIOD, edge + 11.5 * PERIOD, first),
                     (edge + 11.5 * PERIOD, edge + 21.5 * PERIOD, BUSY),
                     (edge + 21.5 * PERIOD, edge + 22 * PERIOD, second),
                     (edge + 22 * PERIOD, after, FIRST_TRIAL)]
    for bit in range(10):
        columns[f"v(xdut.dp{bit})"] = digital(time, [(on, off) for on, off, code in segments if code >> bit & 1])

    difference = np.full_like(time, IDLE_RESIDUE)
    for edge, first, second in zip(edges, RESIDUE1, RESIDUE2):
        difference[(time >= edge + 10.5 * PERIOD) & (time < edge + 11.5 * PERIOD)] = first
        difference[(time >= edge + 21.5 * PERIOD) & (time < edge + 22 * PERIOD)] = second
    columns["v(xdut.x_core.topp)"] = VCM + difference / 2
    columns["v(xdut.x_core.topn)"] = VCM - difference / 2

    # Each input level applied during the previous conversion
    starts = conversion_starts(count, PERIOD)
    differential = np.full_like(time, DIFFERENTIALS[0])
    for t, value in zip(starts[1:] - 12 * PERIOD, DIFFERENTIALS[1:]):
        differential[time >= t] = value
    columns["v(vinp_source)"] = 0.5 + differential / 2
    columns["v(vinn_source)"] = 0.5 - differential / 2
    return columns


EDGES = sampling_edges(len(CODE1), PERIOD)


# DAC lines

@pytest.mark.parametrize("code", [0b1100000101, 0b1010000011, 0, 1023])
def test_dac_code_bit_order(code):
    data = offset_run(code1=[code] * 2, code2=[3] * 2)
    assert dac_code(data, EDGES[1] + 11 * PERIOD, VDD / 2) == code


def test_dac_line_halfway_fails():
    data = offset_run()
    data["v(xdut.dp4)"] = np.full_like(data["time"], 0.55)
    with pytest.raises(MeasurementError, match="dp4"):
        dac_code(data, EDGES[1] + 11 * PERIOD, VDD / 2)


def test_residue_is_p_less_n():
    data = offset_run()
    assert residue(data, EDGES[1] + 11 * PERIOD) == pytest.approx(0.4e-3, abs=1e-12)
    assert residue(data, EDGES[1] + 5 * PERIOD) == pytest.approx(IDLE_RESIDUE, abs=1e-12)


# Both conversions

def test_phase_results_read_each_conversion_at_its_cycle():
    results = phase_results(offset_run(), 1.0, warmup=1)
    assert len(results) == 4
    assert [result["code1"] for result in results] == CODE1[1:]
    assert [result["code2"] for result in results] == CODE2[1:]
    assert [result["word"] for result in results] == [1023, 1023, 1023, 1024]
    assert [result["ideal"] for result in results] == pytest.approx([1022.25, 1022.75, 1023.25, 1023.75], abs=1e-9)
    assert [result["residue1"] for result in results] == pytest.approx(RESIDUE1[1:], abs=1e-12)
    assert [result["residue2"] for result in results] == pytest.approx(RESIDUE2[1:], abs=1e-12)


@pytest.mark.parametrize("change", [1, -1, 2])
@pytest.mark.parametrize("index", [1, 4])
def test_codes_that_do_not_add_up_fail(change, index):
    words = [first + second for first, second in zip(CODE1, CODE2)]
    words[index] += change
    with pytest.raises(MeasurementError, match="do not add up"):
        phase_results(offset_run(words=words), 1.0, warmup=1)


def test_warm_up_codes_are_not_checked():
    words = [first + second for first, second in zip(CODE1, CODE2)]
    words[0] += 5
    assert len(phase_results(offset_run(words=words), 1.0, warmup=1)) == 4


# Whole run

def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    write_wrdata("offset.txt", offset_run())
    assert offset.main([str(tmp_path), "--vref", "1.0"]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed)
    assert len(printed) == len(figures) == 4 * 6 + 3
    assert [figures[f"code1_{index}"] for index in range(4)] == ["514", "515", "514", "515"]
    assert [figures[f"code2_{index}"] for index in range(4)] == ["509", "508", "509", "509"]
    assert [figures[f"word{index}"] for index in range(4)] == ["1023", "1023", "1023", "1024"]
    assert figures["ideal3"] == "1023.750"
    assert [figures[f"residue1_{index}_mv"] for index in range(4)] == ["0.4000", "-0.7000", "1.1000", "-0.2000"]
    assert [figures[f"residue2_{index}_mv"] for index in range(4)] == ["-0.9000", "0.3000", "-0.5000", "0.8000"]
    assert float(figures["phase1_offset_lsb"]) == pytest.approx(3.0, abs=1e-9)
    assert float(figures["phase2_offset_lsb"]) == pytest.approx(-2.75, abs=1e-9)
    assert float(figures["offset_lsb"]) == pytest.approx(0.125, abs=1e-9)


def test_main_with_the_phases_the_other_way_round(write_wrdata, tmp_path, capsys):
    write_wrdata("offset.txt", offset_run(code1=CODE2, code2=CODE1))
    assert offset.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase1_offset_lsb"]) == pytest.approx(-2.75, abs=1e-9)
    assert float(figures["phase2_offset_lsb"]) == pytest.approx(3.0, abs=1e-9)
    assert float(figures["offset_lsb"]) == pytest.approx(0.125, abs=1e-9)


@pytest.mark.parametrize("name", ["v(xdut.dp0)", "v(xdut.x_core.topn)", "v(vinn_source)"])
def test_main_missing_column_fails(write_wrdata, tmp_path, name):
    columns = offset_run()
    del columns[name]
    write_wrdata("offset.txt", columns)
    with pytest.raises(MeasurementError, match=name.replace("(", "\\(").replace(")", "\\)")):
        offset.main([str(tmp_path), "--vref", "1.0"])


def test_main_without_reference_fails(write_wrdata, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    write_wrdata("offset.txt", offset_run())
    with pytest.raises(MeasurementError, match="reference"):
        offset.main([str(tmp_path)])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.offset", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_main_codes_that_do_not_add_up_exit_nonzero(write_wrdata, tmp_path):
    words = [first + second for first, second in zip(CODE1, CODE2)]
    words[2] -= 1
    write_wrdata("offset.txt", offset_run(words=words))
    result = run_module("measure.offset", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "do not add up" in result.stderr
