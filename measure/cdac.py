"""C-DAC threshold figures."""
import numpy as np

from measure.waveform import MeasurementError, bench_arguments, column, read_bench, run, sample

BITS = 10
BOUNDARIES = 31
STEP_LSB = 16


def slot_codes():
    """Code of every threshold slot, after the step slot."""
    codes = [0] + [2 ** bit for bit in range(BITS)] + [1023]
    for boundary in range(1, BOUNDARIES + 1):
        codes += [32 * boundary - 1, 32 * boundary]
    return codes


def slot_residues(time, differential, start, period, count, fraction=0.95):
    """Differential top-plate voltage late in each slot."""
    at = start + (np.arange(count) + fraction) * period
    return sample(time, differential, at)


def threshold_figures(residues):
    """Step, weights, mid-scale transition and 32-code steps, in LSB, from the step and threshold slots."""
    codes = slot_codes()
    residues = np.asarray(residues, dtype=float)
    if residues.shape != (len(codes) + 1,):
        raise MeasurementError(f"expected {len(codes) + 1} slot residues, got {residues.shape}")
    # Take the step against code 512's own threshold slot, which applies the same code, so that code's
    # threshold error does not scale every figure
    moved = residues[0] - residues[1 + codes.index(512)]
    step = moved / STEP_LSB
    if step <= 0:
        raise MeasurementError(f"the step slot moved the top plates the wrong way or not at all "
                               f"({moved * 1e3:.3f} mV)")
    errors = residues[1:] / step
    weights = np.array([errors[1 + bit] - errors[0] for bit in range(BITS)])
    pairs = errors[12:].reshape(BOUNDARIES, 2)
    steps32 = 1.0 + pairs[:, 1] - pairs[:, 0]
    return {
        "step_mv": step * 1e3,
        "weight_error_lsb": weights,
        "transition_512_lsb": errors[codes.index(512)],
        "step32_min_lsb": steps32.min(),
        "step32_max_lsb": steps32.max(),
        "threshold_error_lsb": np.max(np.abs(errors)),
    }


def main(argv=None):
    parser = bench_arguments(__doc__, "cdac.txt", reference=False)
    parser.add_argument("--start", type=float, default=40e-9)
    parser.add_argument("--period", type=float, default=60e-9)
    args = parser.parse_args(argv)

    data = read_bench(args)
    time = data["time"]
    count = len(slot_codes()) + 3
    differential = column(data, "v(topp)") - column(data, "v(topn)")
    # Sampling every slot also fails a run that stopped early
    residues = slot_residues(time, differential, args.start, args.period, count)
    figures = threshold_figures(residues[:len(slot_codes()) + 1])

    window = time >= args.start
    x_values = np.concatenate([column(data, node)[window] for node in ("v(xp)", "v(xn)")])

    print(f"step_mv = {figures['step_mv']:.6g}")
    for bit, error in enumerate(figures["weight_error_lsb"]):
        print(f"bit{bit}_error_lsb = {error:.4f}")
    print(f"weight_error_lsb = {np.max(np.abs(figures['weight_error_lsb'])):.4f}")
    for key in ("transition_512_lsb", "step32_min_lsb", "step32_max_lsb", "threshold_error_lsb"):
        print(f"{key} = {figures[key]:.4f}")
    print(f"x_min_v = {x_values.min():.4f}")
    print(f"x_max_v = {x_values.max():.4f}")
    return 0


if __name__ == "__main__":
    run(main)
