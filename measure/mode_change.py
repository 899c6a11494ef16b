"""Third sample after a mode change against the settled and the ideal word."""
import sys

import numpy as np

from measure.conversion import decode_words, error_lsb, ideal_word, reference_voltage
from measure.waveform import MeasurementError, bench_arguments, column, crossings, read_bench, run, sample

SAMPLES = 6
CYCLES = 24
RHYTHM_TOLERANCE = 0.01


def words_after_change(data, threshold):
    """DONE times and words of the samples converted wholly after the one MODE edge."""
    time = data["time"]
    mode = column(data, "v(mode)")
    supply = column(data, "v(vdda)")
    powered = time[np.argmax(supply > 0.95 * np.median(supply))]
    switches = np.concatenate((crossings(time, mode, threshold, rising=True),
                               crossings(time, mode, threshold, rising=False)))

    # A fast start raises MODE with the supply ramp, which is no change
    switches = switches[switches > powered]
    if len(switches) != 1:
        raise MeasurementError(f"expected one MODE edge, found {len(switches)}")
    after = [(rise, word) for rise, word in decode_words(data, threshold) if rise > switches[0]]

    # The first DONE after the change reports the sample that was under way
    if len(after) < SAMPLES + 1:
        raise MeasurementError(f"only {len(after) - 1} samples after the mode change, the bench gives {SAMPLES}")
    return switches[0], after[0][1], after[1:SAMPLES + 1]


def check_rhythm(time, clock, threshold, dones):
    """Fail unless DONE comes every 24 cycles of the clock that runs after the change."""
    rising = crossings(time, clock, threshold, rising=True)
    period = float(np.median(np.diff(rising[rising > dones[0]])))
    intervals = np.diff(dones) / period
    if np.any(np.abs(intervals - CYCLES) > RHYTHM_TOLERANCE * CYCLES):
        raise MeasurementError(f"DONE intervals of {np.round(intervals, 2).tolist()} cycles, not {CYCLES}")
    return period


def main(argv=None):
    parser = bench_arguments(__doc__, "mode_change.txt")
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_bench(args)
    time = data["time"]
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    switch, under_way, after = words_after_change(data, threshold)
    dones = np.array([rise for rise, _ in after])
    period = check_rhythm(time, column(data, "v(clk)"), threshold, dones)
    print(f"mode change at {switch * 1e6:.4f} us, then a clock period of {period * 1e9:.3f} ns", file=sys.stderr)

    words = [word for _, word in after]
    print(f"under_way = {under_way}")
    for index, word in enumerate(words):
        print(f"after{index + 1} = {word}")
    settled = 0.5 * (words[4] + words[5])
    differential = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    ideal = ideal_word(sample(time, differential, dones[-1])[0], reference)
    print(f"settled_word = {settled:.1f}")
    print(f"ideal_word = {ideal:.3f}")
    print(f"settled_error_lsb = {abs(error_lsb(settled, ideal)):.4f}")
    print(f"error_lsb = {abs(error_lsb(words[2], settled)):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
