"""DNL and INL of the 10-bit codes by code density."""
import argparse
import sys

import numpy as np

from measure.conversion import FULL_WORD
from measure.spectrum import check_record, read_words
from measure.waveform import MeasurementError, run

KINDS = ("sine", "ramp")
MIN_WORDS = 64
MIN_CODES = 3


def word_transitions(words, kind):
    """Level of the transition into each word from 1 to 2046, on a scale affine in the input, NaN outside the record."""
    if kind not in KINDS:
        raise MeasurementError(f"unknown input {kind!r}, expected one of {', '.join(KINDS)}")
    counts = np.bincount(words, minlength=FULL_WORD + 1)
    below = np.cumsum(counts)[:-1] / words.size
    # Invert the input's distribution, the arcsine law of a sine or the uniform one of a ramp
    levels = -np.cos(np.pi * below) if kind == "sine" else below.astype(float)
    levels[(below <= 0) | (below >= 1)] = np.nan
    return levels


def code_transitions(words, kind):
    """Level of the transition into each 10-bit code from 1 to 1023.

    The ideal word sits on 2k at the centre of code k and on 2k - 1 at its transition, so the transition is
    taken at the middle of the odd word, halfway between the transitions into 2k - 1 and into 2k. An offset
    between the two chopped codes moves those two transitions apart by equal amounts and leaves this level.
    """
    levels = word_transitions(words, kind)
    return 0.5 * (levels[0::2] + levels[1::2])


def linearity(words, kind="sine", ends=0):
    """DNL and INL in LSB of every 10-bit code measured, the end codes and any code outside the record left out.

    INL is each code's lower transition against the line through the first and last transitions measured. The
    first and last `ends` codes of the range are left out too, where one chopped conversion already sits at its
    end code while the other still moves, so the word steps by one where it should step by two.
    """
    words = check_record(words, MIN_WORDS)
    levels = code_transitions(words, kind)
    if ends:
        levels[:ends] = np.nan
        levels[levels.size - ends:] = np.nan
    known = np.nonzero(np.isfinite(levels))[0]
    if known.size < MIN_CODES + 1:
        raise MeasurementError(f"the record spans {max(known.size - 1, 0)} codes, fewer than {MIN_CODES}")
    levels = levels[known[0]:known[-1] + 1]
    codes = np.arange(known[0], known[-1]) + 1

    widths = np.diff(levels)
    step = (levels[-1] - levels[0]) / widths.size
    if step <= 0:
        raise MeasurementError("the record's transitions do not rise with the code")
    dnl = widths / step - 1
    inl = (levels[:-1] - levels[0]) / step - np.arange(widths.size)
    return {
        "codes": codes,
        "dnl": dnl,
        "inl": inl,
        "dnl_max": float(dnl.max()),
        "dnl_min": float(dnl.min()),
        "inl_max": float(inl.max()),
        "inl_min": float(inl.min()),
    }


def write_csv(path, result):
    """DNL and INL of every code measured."""
    with open(path, "w") as handle:
        handle.write("code,dnl_lsb,inl_lsb\n")
        for code, dnl, inl in zip(result["codes"], result["dnl"], result["inl"]):
            handle.write(f"{code},{dnl:.5f},{inl:.5f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", help="words file, one word and optionally its sampling time a line")
    parser.add_argument("--input", choices=KINDS, default="sine", help="shape of the input signal")
    parser.add_argument("--csv", help="write DNL and INL of every code here")
    args = parser.parse_args(argv)

    print(f"reading {args.words}", file=sys.stderr)
    words, _ = read_words(args.words)
    result = linearity(words, args.input)
    codes = result["codes"]
    print(f"{len(words)} words, {args.input} input, codes {codes[0]} to {codes[-1]} measured", file=sys.stderr)
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        print(f"{name}_lsb = {result[name]:.4f}")

    if args.csv:
        write_csv(args.csv, result)
        print(f"wrote {args.csv}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    run(main)
