"""Tests of the real-number model and its Icarus runners."""
import math

import numpy as np
import pytest

from measure import icarus, logic
from measure.icarus import IDEAL_PARAMETERS, MODEL_SOURCES, ROOT, SimulationError

FAST_PERIOD_NS = 1e3 / 57.6
VREF = 1.0
# Lag of the ideal input path: (1 kohm + 150 ohm) * 0.75 pF
INPUT_LAG = 1150 * 0.75e-12


@pytest.fixture(scope="module")
def sine_program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sine")
    return icarus.compile_bench(("benches/model/sine_tb.sv",) + MODEL_SOURCES, "sine_tb", folder / "sine_tb.vvp")


def convert(program, folder, parameters=IDEAL_PARAMETERS, noise=False, seed=1, samples=4, frequency=0.0,
            amplitude=0.0, phase=math.pi / 2, warmups=1):
    """Words of the sine testbench, which holds a DC level of amplitude * sin(phase) at zero frequency."""
    words_path = folder / f"words_{seed}_{noise}.txt"
    plusargs = icarus.model_plusargs(parameters, noise, seed) + [
        f"period_ns={FAST_PERIOD_NS!r}", f"frequency={frequency!r}", f"amplitude={amplitude!r}",
        f"phase={phase!r}", f"samples={samples}", f"warmups={warmups}", "mode=1", f"words={words_path}"]
    icarus.run_bench(program, plusargs, folder)
    return icarus.read_words(words_path, samples)


def ideal_words(difference):
    """Sum of two ideal 10-bit codes whose 511 to 512 transition is at zero."""
    code = np.clip(np.floor(512 * np.asarray(difference) / VREF + 512), 0, 1023)
    return (2 * code).astype(int)


@pytest.mark.parametrize("difference", [-0.90043, -0.31234, 0.00051, 0.47777, 0.89991])
def test_dc_inputs_give_ideal_words(sine_program, tmp_path, difference):
    words, _ = convert(sine_program, tmp_path, amplitude=difference)
    expected = int(ideal_words(difference))
    assert words == [expected] * 4
    assert abs(expected - (1023 + 1024 * difference / VREF)) <= 1


def test_slow_sine_gives_ideal_quantisation(sine_program, tmp_path):
    frequency, amplitude, phase = 2.4e6 * 3 / 256, 0.95, 0.3
    words, instants = convert(sine_program, tmp_path, samples=256, frequency=frequency, amplitude=amplitude,
                              phase=phase)
    held = amplitude * np.sin(2 * np.pi * frequency * (np.asarray(instants) - INPUT_LAG) + phase)
    assert np.array_equal(words, ideal_words(held))
    assert max(words) - min(words) > 1700


def test_noise_repeats_with_its_seed(sine_program, tmp_path):
    sine = dict(samples=64, frequency=2.4e6 * 29 / 64, amplitude=0.9, phase=0.1)
    runs = {}
    for name, noise, seed in (("first", True, 7), ("again", True, 7), ("other", True, 8), ("quiet", False, 7)):
        folder = tmp_path / name
        folder.mkdir()
        runs[name], _ = convert(sine_program, folder, noise=noise, seed=seed, **sine)
    assert runs["first"] == runs["again"]
    assert runs["first"] != runs["other"]
    assert runs["first"] != runs["quiet"]


def parameter_lines():
    return IDEAL_PARAMETERS.read_text().splitlines()


def with_thresholds(folder, direct, crossed):
    lines = [line for line in parameter_lines() if not line.startswith("threshold_")]
    path = folder / f"thresholds_{direct}_{crossed}.txt"
    path.write_text("\n".join(lines + [f"threshold_direct {direct!r}", f"threshold_crossed {crossed!r}"]) + "\n")
    return path


def top_gain():
    """Differential top-plate swing per volt of held input, from the ideal capacitances."""
    unit = 20e-15
    sampled = 32 * unit
    top = sampled + 32.5 / 31 * unit + 30e-15
    x = 32 * unit + 32.5 / 31 * unit + 10e-15
    return sampled * x / (top * x - (32.5 / 31 * unit) ** 2)


@pytest.mark.parametrize("direct, crossed", [(4e-3, -4e-3), (-2.5e-3, 2.5e-3), (4e-3, 4e-3)])
def test_comparator_thresholds_shift_each_code(sine_program, tmp_path, direct, crossed):
    difference = 0.20013
    words, _ = convert(sine_program, tmp_path, parameters=with_thresholds(tmp_path, direct, crossed),
                       amplitude=difference)
    gain = top_gain()
    expected = (ideal_words(difference + direct / gain) + ideal_words(difference + crossed / gain)) // 2
    assert words == [int(expected)] * 4
    error = words[0] - (1023 + 1024 * difference / VREF)
    if direct == -crossed:
        assert abs(error) <= 1
    else:
        assert error > 3


@pytest.mark.parametrize("change, cause", [
    (lambda lines: lines + ["bogus_capacitance 1e-15"], "unknown parameter bogus_capacitance"),
    (lambda lines: [line for line in lines if not line.startswith("cap_top_n ")], "does not give cap_top_n"),
    (lambda lines: [("vref one volt" if line.startswith("vref ") else line) for line in lines],
     "is not a name and a number"),
    (lambda lines: [("vcm 0.5 0.6" if line.startswith("vcm ") else line) for line in lines],
     "is not a name and a number"),
    (lambda lines: lines + ["vref 1.0"], "vref is given twice"),
])
def test_bad_parameter_file_fails(sine_program, tmp_path, change, cause):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("\n".join(change(parameter_lines())) + "\n")
    with pytest.raises(SimulationError, match=cause):
        convert(sine_program, tmp_path, parameters=parameters, amplitude=0.1)


def test_missing_parameter_file_fails(sine_program, tmp_path):
    with pytest.raises(SimulationError, match="cannot open the parameter file"):
        convert(sine_program, tmp_path, parameters=tmp_path / "absent.txt", amplitude=0.1)


def test_garbled_words_file_fails(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("1024 1.0e-6\n1O24 1.4e-6\n")
    with pytest.raises(SimulationError, match="line 2"):
        icarus.read_words(path, 2)
    path.write_text("1024 1.0e-6\n")
    with pytest.raises(SimulationError, match="holds 1 words, not 2"):
        icarus.read_words(path, 2)
    with pytest.raises(SimulationError, match="wrote no"):
        icarus.read_words(tmp_path / "absent.txt", 2)


def test_reset_bench_passes_and_fails_on_an_unknown(tmp_path, monkeypatch, capsys):
    assert logic.main(["reset", "--out", str(tmp_path / "clean")]) == 0
    printed = capsys.readouterr().out
    assert "unknown_outputs = 0" in printed.splitlines()

    # Leave the word out of the reset
    source = (ROOT / "rtl/sar_control.sv").read_text()
    assert "            data <= 11'd0;\n" in source
    broken = tmp_path / "sar_control.sv"
    broken.write_text(source.replace("            data <= 11'd0;\n", "", 1))
    bench = dict(logic.BENCHES["reset"], sources=("benches/logic/reset_tb.sv", str(broken)))
    monkeypatch.setitem(logic.BENCHES, "reset", bench)
    assert logic.main(["reset", "--out", str(tmp_path / "broken")]) == 1
    unknowns = [line for line in capsys.readouterr().out.splitlines() if line.startswith("unknown_outputs = ")]
    assert unknowns and float(unknowns[0].split(" = ")[1]) > 0


def test_bench_without_figures_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb;\n    initial $display(\"nothing to report\");\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "reset", dict(logic.BENCHES["reset"], sources=(str(silent),), top="silent_tb"))
    with pytest.raises(SimulationError, match="printed no unknown_outputs"):
        logic.main(["reset", "--out", str(tmp_path)])
