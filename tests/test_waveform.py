"""Tests of the wrdata reader and waveform helpers."""
import numpy as np
import pytest

from measure.waveform import MeasurementError, column, crossings, read_wrdata, sample

# Two rows as ngspice 45 wrote them, with its leading and trailing spaces
NGSPICE_TEXT = (
    " time             v(vdda)          v(ibias)         i(vdda)          @ibias[current] \n"
    " 0.000000000e+00  1.200000000e+00  7.000000000e-01 -1.010000000e-04  1.000000000e-06 \n"
    " 5.000000000e-13  1.200000000e+00  7.000000000e-01 -1.010000000e-04  1.000000000e-06 \n"
)


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


# Reading

def test_reads_ngspice_layout(tmp_path):
    data = read_wrdata(write(tmp_path, NGSPICE_TEXT))
    assert list(data) == ["time", "v(vdda)", "v(ibias)", "i(vdda)", "@ibias[current]"]
    assert data["time"].tolist() == [0.0, 5e-13]
    assert data["i(vdda)"].tolist() == [-1.01e-4, -1.01e-4]
    assert data["@ibias[current]"][1] == 1e-6


def test_reads_written_columns(write_wrdata):
    time = np.linspace(0, 1e-6, 11)
    data = read_wrdata(write_wrdata("run.txt", {"time": time, "v(a)": 2 * time, "v(b)": -time}))
    assert np.allclose(data["v(a)"], 2 * time, rtol=1e-9, atol=0)
    assert np.allclose(data["v(b)"], -time, rtol=1e-9, atol=0)


def test_blank_lines_are_skipped(tmp_path):
    data = read_wrdata(write(tmp_path, " time v(a)\n 0 1\n\n 1e-9 2\n\n"))
    assert data["v(a)"].tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    (" v(a) v(b)\n 0 1\n", "header without time"),
    (" time v(a)\n", "header without rows"),
    (" time v(a)\n 0 1\n 1e-9 abc\n", "row with a non-number"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 1\n", "row short of a value"),
    (" time v(a) v(b)\n 0 1\n 1e-9 1\n", "column missing in every row"),
    (" time v(a)\n 0 1 2\n 1e-9 1 2\n", "rows wider than the header"),
    (" time v(a)\n 0 1\n 1e-9 nan\n", "value that is not finite"),
    (" time v(a)\n 0 1\n 2e-9 1\n 1e-9 1\n", "time running backwards"),
])
def test_garbled_file_fails(tmp_path, text, reason):
    with pytest.raises(MeasurementError):
        read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# Columns

def test_column_ignores_case():
    data = {"time": np.zeros(2), "v(xdut.sample_top)": np.ones(2)}
    assert column(data, "V(XDUT.SAMPLE_TOP)") is data["v(xdut.sample_top)"]


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="v\\(done\\)"):
        column({"time": np.zeros(2), "v(clk)": np.zeros(2)}, "v(done)")


# Sampling

def test_sample_interpolates():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])
    assert sample(time, values, [0.25, 2.0, 3.0]).tolist() == [0.5, 0.0, -2.0]


@pytest.mark.parametrize("at", [-1e-12, 3.0 + 1e-9, [1.0, 4.0]])
def test_sample_outside_the_data_fails(at):
    time = np.array([0.0, 1.0, 3.0])
    with pytest.raises(MeasurementError, match="outside"):
        sample(time, np.zeros(3), at)


# Crossings

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, rising=True).tolist() == [0.25, 2.25]
    assert crossings(time, values, 0.25, rising=False).tolist() == [1.75, 3.75]


def test_crossings_of_a_flat_waveform_are_empty():
    time = np.linspace(0, 1, 5)
    assert crossings(time, np.full(5, 0.2), 0.6).size == 0
    assert crossings(time, np.full(5, 1.2), 0.6, rising=False).size == 0
