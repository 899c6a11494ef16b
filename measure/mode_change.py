"""Third fast sample after a slow-to-fast mode change."""
import argparse
import os
import sys

import numpy as np

from measure.conversion import decode_words, error_lsb
from measure.waveform import MeasurementError, column, crossings, read_wrdata

FAST_SAMPLES = 6


def fast_words(data, threshold):
    """Words of the samples converted wholly after MODE rose."""
    time = data["time"]
    switches = crossings(time, column(data, "v(mode)"), threshold, rising=True)
    if len(switches) != 1:
        raise MeasurementError(f"expected one rising MODE edge, found {len(switches)}")
    after = [word for rise, word in decode_words(data, threshold) if rise > switches[0]]
    # The first DONE after the switch reports the sample that was under way when the mode changed
    if len(after) < FAST_SAMPLES + 1:
        raise MeasurementError(f"only {len(after) - 1} fast samples after the mode change")
    return after[1:FAST_SAMPLES + 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="mode_change.txt")
    args = parser.parse_args(argv)

    data = read_wrdata(os.path.join(args.folder, args.file))
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    words = fast_words(data, threshold)
    for index, word in enumerate(words):
        print(f"fast{index + 1} = {word}")
    print(f"error_lsb = {abs(error_lsb(words[2], words[-1])):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
