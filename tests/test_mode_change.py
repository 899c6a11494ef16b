"""Tests of the slow-to-fast mode change."""

import numpy as np
import pytest

from measure import mode_change
from measure.mode_change import fast_words
from measure.waveform import MeasurementError
from synthetic import VDD, digital, word_lines, run_module

SLOW = 100e-9
FAST = 10e-9
SWITCH = 57 * SLOW
SLOW_WORDS = [1200, 1210]
UNDER_WAY = 900
FAST_WORDS = [1330, 1329, 1337, 1331, 1330, 1332]


def mode_run(after=(UNDER_WAY, *FAST_WORDS), mode=((SWITCH, np.inf),), end=None):
    """Two slow words, then MODE rises and the words after it come at the fast rate.

    The first DONE after the switch comes two fast cycles later, the rest every 24 fast cycles.
    """
    done = [10 * SLOW, 34 * SLOW] + [SWITCH + (2 + 24 * index) * FAST for index in range(len(after))]
    widths = np.array([SLOW] * 2 + [FAST] * len(after))
    words = SLOW_WORDS + list(after)
    stop = done[-1] + 4 * FAST if end is None else end
    time = np.arange(0, stop, FAST / 20)
    columns = {
        "time": time,
        "v(vdda)": np.full_like(time, VDD),
        "v(mode)": digital(time, mode),
        "v(done)": digital(time, [(t, t + width) for t, width in zip(done, widths)]),
    }
    columns.update(word_lines(time, done, words, widths / 2))
    return columns


# Fast words

def test_fast_words_skip_the_sample_under_way():
    assert fast_words(mode_run(), VDD / 2) == FAST_WORDS


def test_fast_words_stop_at_the_sixth():
    after = (UNDER_WAY, *FAST_WORDS, 2000, 100)
    assert fast_words(mode_run(after), VDD / 2) == FAST_WORDS


@pytest.mark.parametrize("mode, found", [
    ((), 0),
    (((-1.0, np.inf),), 0),
    (((SWITCH - 200e-9, SWITCH - 100e-9), (SWITCH, np.inf)), 2),
    (((SWITCH, SWITCH + 50e-9), (SWITCH + 100e-9, np.inf)), 2),
], ids=["low", "high", "early glitch", "late glitch"])
def test_not_one_mode_edge_fails(mode, found):
    with pytest.raises(MeasurementError, match=f"found {found}"):
        fast_words(mode_run(mode=mode), VDD / 2)


def test_too_few_fast_samples_fail():
    with pytest.raises(MeasurementError, match="only 5 fast samples"):
        fast_words(mode_run((UNDER_WAY, *FAST_WORDS[:5])), VDD / 2)


def test_run_cut_inside_the_last_done_fails():
    last = SWITCH + (2 + 24 * 6) * FAST
    with pytest.raises(MeasurementError, match="only 5 fast samples"):
        fast_words(mode_run(end=last + FAST / 2), VDD / 2)


def test_word_bit_halfway_fails():
    data = mode_run()
    data["v(d6)"][data["time"] > SWITCH] = 0.6
    with pytest.raises(MeasurementError, match="d6"):
        fast_words(data, VDD / 2)


# Whole run

@pytest.mark.parametrize("words, error", [
    ([1330, 1329, 1337, 1331, 1330, 1332], 2.5),
    ([1330, 1329, 1332, 1331, 1330, 1337], 2.5),
    ([1300, 1329, 1333, 1336, 1360, 1332], 0.5),
    ([1332, 1333, 1326, 1345, 1319, 1334], 4.0),
])
def test_main_prints_figures(write_wrdata, tmp_path, capsys, words, error):
    write_wrdata("mode_change.txt", mode_run((UNDER_WAY, *words, 2000)))
    assert mode_change.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed)
    assert len(printed) == len(figures) == 7
    assert [int(figures[f"fast{index}"]) for index in range(1, 7)] == words
    assert float(figures["error_lsb"]) == error


def test_main_missing_file_exits_nonzero(tmp_path):
    result = run_module("measure.mode_change", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", ["v(mode)", "v(done)", "v(d10)", "v(vdda)"])
def test_main_missing_column_exits_nonzero(write_wrdata, tmp_path, name):
    columns = mode_run()
    del columns[name]
    write_wrdata("mode_change.txt", columns)
    result = run_module("measure.mode_change", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"no vector {name}" in result.stderr


def test_main_garbled_file_exits_nonzero(write_wrdata, tmp_path):
    path = write_wrdata("mode_change.txt", mode_run())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 2)[0] + " 1.2e+0x"
    path.write_text("\n".join(lines) + "\n")
    result = run_module("measure.mode_change", str(tmp_path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "garbled" in result.stderr
