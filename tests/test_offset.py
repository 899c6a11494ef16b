"""Tests of the front-end offset over both chop phases."""

import numpy as np
import pytest

from measure import offset
from measure.offset import phase_results
from measure.waveform import MeasurementError
from synthetic import chopped_lines, converter_columns, sampling_edges, run_module

PERIOD = 20e-9
LSB = 2 * 1.0 / 1024
GAIN = 0.6
INPUT = 0.15 * LSB


def offset_run(samples, differential=INPUT, gain=GAIN, words=None):
    """Columns of a run of chopped conversions of one DC input."""
    edges = sampling_edges(len(samples), PERIOD)
    columns = converter_columns([0] * len(samples), PERIOD)
    lines, chopped_words = chopped_lines(columns["time"], edges, samples, PERIOD, gain)
    columns = converter_columns(chopped_words if words is None else words, PERIOD)
    columns.update(lines)
    columns["v(vinp_source)"] = np.full_like(columns["time"], 0.5 + differential / 2)
    columns["v(vinn_source)"] = np.full_like(columns["time"], 0.5 - differential / 2)
    return columns


def chopped(error1, error2, comparator, chop=True):
    """One sample whose phases hold the input with their own errors, in LSB, and a comparator offset."""
    return {"held1": INPUT + error1 * LSB, "held2": INPUT + error2 * LSB,
            "offset1": comparator * LSB, "offset2": (-comparator if chop else comparator) * LSB}


WARMUP = chopped(0.0, 0.0, 3.3)
SAMPLE = chopped(0.2, -0.1, 3.3)


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


# Both conversions

def test_residues_give_each_phase_its_own_error():
    results = phase_results(offset_run([WARMUP, SAMPLE]), 1.0, warmup=1, expect=1)
    assert len(results) == 1
    phases = results[0]["phases"]
    assert results[0]["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert [phase["code"] for phase in phases] == [515, 508]
    assert phases[0]["offset"] == pytest.approx(0.2, abs=1e-9)
    assert phases[1]["offset"] == pytest.approx(-0.1, abs=1e-9)
    assert phases[0]["code_offset"] == pytest.approx(515 - 511.65, abs=1e-9)
    assert phases[1]["code_offset"] == pytest.approx(508 - 511.65, abs=1e-9)


def test_a_lone_sample_needs_no_warm_up():
    results = phase_results(offset_run([SAMPLE]), 1.0, warmup=0, expect=1)
    assert [phase["offset"] for phase in results[0]["phases"]] == pytest.approx([0.2, -0.1], abs=1e-9)


@pytest.mark.parametrize("comparator", [-4.6, -0.4, 0.0, 2.2, 7.9])
def test_comparator_offset_leaves_the_residue_offset(comparator):
    results = phase_results(offset_run([WARMUP, chopped(0.3, 0.1, comparator)]), 1.0, warmup=1, expect=1)
    assert [phase["offset"] for phase in results[0]["phases"]] == pytest.approx([0.3, 0.1], abs=1e-9)


@pytest.mark.parametrize("gain", [0.35, 0.8])
def test_attenuation_read_from_the_second_trial(gain):
    results = phase_results(offset_run([WARMUP, SAMPLE], gain=gain), 1.0, warmup=1, expect=1)
    assert results[0]["gain"] == pytest.approx(gain, rel=1e-9)
    assert results[0]["phases"][0]["offset"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("held", [-3.7, 3.7])
def test_second_trial_step_either_way(held):
    sample = {"held1": held * LSB, "held2": held * LSB, "offset1": 0.0, "offset2": 0.0}
    results = phase_results(offset_run([WARMUP, sample], differential=held * LSB), 1.0, warmup=1, expect=1)
    assert results[0]["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert results[0]["phases"][0]["offset"] == pytest.approx(0.0, abs=1e-9)


def test_missing_second_trial_step_fails():
    columns = offset_run([WARMUP, SAMPLE])
    edge = sampling_edges(2, PERIOD)[1]
    flat = (columns["time"] >= edge + 1.5 * PERIOD) & (columns["time"] < edge + 10.5 * PERIOD)
    columns["v(xdut.x_core.topp)"][flat] = columns["v(xdut.x_core.topp)"][columns["time"] >= edge + PERIOD][0]
    columns["v(xdut.x_core.topn)"][flat] = columns["v(xdut.x_core.topn)"][columns["time"] >= edge + PERIOD][0]
    with pytest.raises(MeasurementError, match="attenuation"):
        phase_results(columns, 1.0, warmup=1, expect=1)


# The second code's last bit never stands on the DAC, so a word one high on an even second code fits its trial.
@pytest.mark.parametrize("change", [
    pytest.param(1, marks=pytest.mark.xfail(strict=True, reason="the second code's last bit is not on the DAC")),
    -1, 2, -2])
def test_words_that_the_second_trial_cannot_end_in_fail(change):
    words = [1023, 1023 + change]
    with pytest.raises(MeasurementError, match="cannot end in"):
        phase_results(offset_run([WARMUP, SAMPLE], words=words), 1.0, warmup=1, expect=1)


def test_fewer_words_than_the_bench_gives_fail():
    with pytest.raises(MeasurementError, match="the bench gives 2"):
        phase_results(offset_run([WARMUP, SAMPLE]), 1.0, warmup=1, expect=2)


# Whole run

def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    write_wrdata("offset.txt", offset_run([SAMPLE]))
    assert offset.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["word0"] == "1023"
    assert figures["ideal0"] == "1023.300"
    assert [figures["code1_0"], figures["code2_0"]] == ["515", "508"]
    assert float(figures["residue1_0_mv"]) == pytest.approx(-GAIN * (0.35 - 3) * LSB * 1e3, abs=1e-4)
    assert float(figures["phase1_offset_lsb"]) == pytest.approx(0.2, abs=1e-4)
    assert float(figures["phase2_offset_lsb"]) == pytest.approx(-0.1, abs=1e-4)
    assert float(figures["offset_lsb"]) == pytest.approx(0.05, abs=1e-4)
    assert float(figures["phase1_code_offset_lsb"]) == pytest.approx(3.35, abs=1e-4)
    assert float(figures["phase2_code_offset_lsb"]) == pytest.approx(-3.65, abs=1e-4)
    assert float(figures["word_offset_lsb"]) == pytest.approx(-0.15, abs=1e-4)


def test_main_without_chopping_shows_in_the_word(write_wrdata, tmp_path, capsys):
    write_wrdata("offset.txt", offset_run([chopped(0.2, -0.1, 3.3, chop=False)]))
    assert offset.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["offset_lsb"]) == pytest.approx(0.05, abs=1e-4)
    assert float(figures["word_offset_lsb"]) == pytest.approx(3.35, abs=1e-4)


@pytest.mark.parametrize("name", ["v(xdut.dp0)", "v(xdut.x_core.topn)", "v(vinn_source)"])
def test_main_missing_column_fails(write_wrdata, tmp_path, name):
    columns = offset_run([SAMPLE])
    del columns[name]
    write_wrdata("offset.txt", columns)
    with pytest.raises(MeasurementError, match=name.replace("(", "\\(").replace(")", "\\)")):
        offset.main([str(tmp_path), "--vref", "1.0"])


def test_main_without_reference_fails(write_wrdata, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    write_wrdata("offset.txt", offset_run([SAMPLE]))
    with pytest.raises(MeasurementError, match="reference"):
        offset.main([str(tmp_path)])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.offset", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_main_garbled_file_exits_nonzero(write_wrdata, tmp_path):
    path = write_wrdata("offset.txt", offset_run([SAMPLE]))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_module("measure.offset", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert "garbled" in result.stderr
