"""Tests of the mode-change measurement."""

import numpy as np
import pytest

from measure import mode_change
from measure.mode_change import check_rhythm, words_after_change
from measure.waveform import MeasurementError
from synthetic import VDD, digital, word_lines, run_module

SLOW = 100e-9
FAST = 10e-9
SWITCH = 33 * SLOW
SLOW_WORD = 1200
UNDER_WAY = 900
LSB = 2 * 1.0 / 1024
# A third of an LSB above the centre of code 665, ideal word 1330.667
DIFFERENTIAL = (665 - 511.5 + 1 / 3) * LSB
WORDS = [1330, 1329, 1337, 1331, 1330, 1332]


def mode_run(after=(UNDER_WAY, *WORDS), mode=((SWITCH, np.inf),), rising=True, spacing=24, end=None):
    """One slow word, then MODE changes and the words after it come at the fast rate.

    The first DONE after the change comes two fast cycles later, the rest every spacing fast cycles. With
    rising False, MODE starts high and falls, which the measurement treats alike.
    """
    done = [10 * SLOW] + [SWITCH + (2 + spacing * index) * FAST for index in range(len(after))]
    widths = np.array([SLOW] + [FAST] * len(after))
    words = [SLOW_WORD] + list(after)
    stop = done[-1] + 4 * FAST if end is None else end
    time = np.arange(0, stop, FAST / 20)
    slow_edges = [(t, t + SLOW / 2) for t in np.arange(SLOW, SWITCH, SLOW)]
    fast_edges = [(t, t + FAST / 2) for t in np.arange(SWITCH + FAST / 2, stop, FAST)]
    mode_level = digital(time, mode)
    supply = np.clip(time / 20e-9, 0, 1) * VDD
    if not rising:
        mode_level = np.minimum(VDD - mode_level, supply)
    columns = {
        "time": time,
        "v(vdda)": supply,
        "v(clk)": digital(time, slow_edges + fast_edges),
        "v(mode)": mode_level,
        "v(done)": digital(time, [(t, t + width) for t, width in zip(done, widths)]),
        "v(vinp_source)": np.full_like(time, 0.5 + DIFFERENTIAL / 2),
        "v(vinn_source)": np.full_like(time, 0.5 - DIFFERENTIAL / 2),
    }
    columns.update(word_lines(time, done, words, widths / 2))
    return columns


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


# Words after the change

def test_words_skip_the_sample_under_way():
    _, _, after = words_after_change(mode_run(), VDD / 2)
    assert [word for _, word in after] == WORDS


def test_words_stop_at_the_sixth():
    _, _, after = words_after_change(mode_run((UNDER_WAY, *WORDS, 2000, 100)), VDD / 2)
    assert [word for _, word in after] == WORDS


def test_falling_mode_edge_counts_too():
    _, _, after = words_after_change(mode_run(rising=False), VDD / 2)
    assert [word for _, word in after] == WORDS


@pytest.mark.parametrize("mode, found", [
    ((), 0),
    (((-1.0, np.inf),), 0),
    (((SWITCH - 200e-9, SWITCH - 100e-9), (SWITCH, np.inf)), 3),
    (((SWITCH, SWITCH + 50e-9), (SWITCH + 100e-9, np.inf)), 3),
], ids=["low", "high", "early glitch", "late glitch"])
def test_not_one_mode_edge_fails(mode, found):
    with pytest.raises(MeasurementError, match=f"found {found}"):
        words_after_change(mode_run(mode=mode), VDD / 2)


@pytest.mark.parametrize("count", [0, 3, 5])
def test_missing_words_fail(count):
    with pytest.raises(MeasurementError, match="the bench gives 6"):
        words_after_change(mode_run((UNDER_WAY, *WORDS[:count])), VDD / 2)


# DONE rhythm

def test_rhythm_of_24_cycles_passes():
    data = mode_run()
    _, _, after = words_after_change(data, VDD / 2)
    period = check_rhythm(data["time"], data["v(clk)"], VDD / 2, np.array([rise for rise, _ in after]))
    assert period == pytest.approx(FAST, rel=1e-6)


@pytest.mark.parametrize("spacing", [23, 25, 48])
def test_broken_rhythm_fails(spacing):
    data = mode_run(spacing=spacing)
    _, _, after = words_after_change(data, VDD / 2)
    with pytest.raises(MeasurementError, match="DONE intervals"):
        check_rhythm(data["time"], data["v(clk)"], VDD / 2, np.array([rise for rise, _ in after]))


# Whole run

def test_main_prints_figures(write_wrdata, tmp_path, capsys):
    write_wrdata("mode_change.txt", mode_run())
    assert mode_change.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert [figures[f"after{index}"] for index in range(1, 7)] == [str(word) for word in WORDS]
    assert figures["under_way"] == str(UNDER_WAY)
    assert figures["settled_word"] == "1331.0"
    assert float(figures["ideal_word"]) == pytest.approx(1330.667, abs=1e-3)
    assert float(figures["error_lsb"]) == pytest.approx(3.0, abs=1e-9)
    assert float(figures["settled_error_lsb"]) == pytest.approx(0.1667, abs=1e-4)


@pytest.mark.parametrize("shift", [-206, 7])
def test_every_word_wrong_by_the_same_amount(write_wrdata, tmp_path, capsys, shift):
    words = [1331 + shift] * 6
    write_wrdata("mode_change.txt", mode_run((UNDER_WAY, *words)))
    assert mode_change.main([str(tmp_path), "--vref", "1.0"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["error_lsb"]) == 0.0
    assert float(figures["settled_error_lsb"]) == pytest.approx(abs(1331 + shift - 1330.667) / 2, abs=1e-3)


def test_third_word_on_either_side(write_wrdata, tmp_path, capsys):
    for third, expected in ((1325, 3.0), (1337, 3.0), (1332, 0.5)):
        words = [1330, 1329, third, 1331, 1330, 1332]
        write_wrdata("mode_change.txt", mode_run((UNDER_WAY, *words)))
        assert mode_change.main([str(tmp_path), "--vref", "1.0"]) == 0
        assert float(figures_of(capsys.readouterr().out)["error_lsb"]) == pytest.approx(expected, abs=1e-9)


def test_main_missing_words_exit_nonzero(write_wrdata, tmp_path):
    write_wrdata("mode_change.txt", mode_run((UNDER_WAY, *WORDS[:4])))
    result = run_module("measure.mode_change", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "only 4 samples" in result.stderr


def test_main_missing_input_fails(write_wrdata, tmp_path):
    columns = mode_run()
    del columns["v(vinn_source)"]
    write_wrdata("mode_change.txt", columns)
    with pytest.raises(MeasurementError, match="vinn_source"):
        mode_change.main([str(tmp_path), "--vref", "1.0"])


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.mode_change", str(tmp_path), "--vref", "1.0")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
