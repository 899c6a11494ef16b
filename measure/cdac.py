"""C-DAC code sequence figures."""
import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasurementError, column, read_wrdata, sample

BITS = 10
BOUNDARIES = 31


def slot_codes():
    """Codes in the order the bench applies them."""
    codes = [0] + [2 ** bit for bit in range(BITS)] + [1023]
    for boundary in range(1, BOUNDARIES + 1):
        codes += [32 * boundary - 1, 32 * boundary]
    return codes


def code_levels(time, differential, start, period, fraction=0.9, slots=None):
    """Differential top-plate voltage late in each code's slot."""
    count = len(slot_codes()) if slots is None else slots
    at = start + (np.arange(count) + fraction) * period
    return sample(time, differential, at)


def sweep_figures(levels):
    """Weights, mid-scale transition and the steps at every 32 codes, in LSB."""
    codes = slot_codes()
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(codes),):
        raise MeasurementError(f"expected {len(codes)} code levels, got {levels.shape}")
    step = (levels[codes.index(1023)] - levels[0]) / 1023
    if step == 0:
        raise MeasurementError("the DAC does not move")
    weights = np.array([(levels[1 + bit] - levels[0]) / step for bit in range(BITS)])
    pairs = levels[12:].reshape(BOUNDARIES, 2)
    steps32 = (pairs[:, 1] - pairs[:, 0]) / step
    return {
        "step_mv": step * 1e3,
        "weight_error_lsb": weights - 2.0 ** np.arange(BITS),
        "transition_512_lsb": levels[codes.index(512)] / step,
        "step32_min_lsb": steps32.min(),
        "step32_max_lsb": steps32.max(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--start", type=float, default=40e-9)
    parser.add_argument("--period", type=float, default=10e-9)
    args = parser.parse_args(argv)

    print(f"reading the code sequences in {args.folder}", file=sys.stderr)
    x_low, x_high = np.inf, -np.inf
    for name in ("zero", "plus", "minus"):
        data = read_wrdata(os.path.join(args.folder, f"sweep_{name}.txt"))
        time = data["time"]
        # Sampling every run also fails one that stopped before its last code
        levels = code_levels(time, column(data, "v(topp)") - column(data, "v(topn)"), args.start, args.period)
        if name == "zero":
            figures = sweep_figures(levels)
        window = time >= args.start
        for node in ("v(xp)", "v(xn)"):
            values = column(data, node)[window]
            x_low, x_high = min(x_low, values.min()), max(x_high, values.max())

    print(f"step_mv = {figures['step_mv']:.6g}")
    for bit, error in enumerate(figures["weight_error_lsb"]):
        print(f"bit{bit}_error_lsb = {error:.4f}")
    print(f"weight_error_lsb = {np.max(np.abs(figures['weight_error_lsb'])):.4f}")
    for key in ("transition_512_lsb", "step32_min_lsb", "step32_max_lsb"):
        print(f"{key} = {figures[key]:.4f}")
    print(f"x_min_v = {x_low:.4f}")
    print(f"x_max_v = {x_high:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
