"""Sine samples against the ideal at the effective sampling instant."""
import argparse
import os
import sys

import numpy as np

from measure.conversion import converter_results, error_lsb, reference_voltage, worst
from measure.waveform import MeasurementError, column, crossings, read_wrdata, sample

SIDES = ("p", "n")


def frozen_input(data, edge, settle, hold):
    """Differential input that the top plates froze at a sampling edge.

    Once the top plates are open their charge is fixed, so bottom less k times the top plates' excursion
    stays constant while the bottom plates go on tracking, with k the top node's total over sampled
    capacitance. k is read from the same waveform between settle and hold after the edge.
    """
    time = data["time"]
    early, late = edge + settle, edge + hold
    frozen = 0.0
    for sign, side in zip((1.0, -1.0), SIDES):
        bottom = column(data, f"v(xdut.x_core.x_dac_{side}.bottom9)")
        top = column(data, f"v(xdut.x_core.top{side})")
        bottom_move = sample(time, bottom, late)[0] - sample(time, bottom, early)[0]
        top_move = sample(time, top, late)[0] - sample(time, top, early)[0]
        if abs(top_move) < 1e-5:
            raise MeasurementError(f"the {side} top plate does not follow its bottom plates after {edge:.4g} s")
        ratio = bottom_move / top_move
        common = sample(time, column(data, "v(xdut.x_core.vcm)"), early)[0]
        frozen += sign * (sample(time, bottom, early)[0] - ratio * (sample(time, top, early)[0] - common))
    return frozen


def aperture_delay(time, source, frozen, edge):
    """Delay from the effective sampling instant to the edge, from the source's value and slope there."""
    step = 0.5e-9
    slope = (sample(time, source, edge + step)[0] - sample(time, source, edge - step)[0]) / (2 * step)
    if abs(slope) < 1e5:
        raise MeasurementError(f"the input hardly moves at the warm-up edge {edge:.4g} s")
    return (sample(time, source, edge)[0] - frozen) / slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="agreement.txt")
    parser.add_argument("--warmup", type=int, default=2)
    parser.add_argument("--settle", type=float, default=2e-9)
    parser.add_argument("--hold", type=float, default=7e-9)
    parser.add_argument("--vref")
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_wrdata(os.path.join(args.folder, args.file))
    time = data["time"]
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    source = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    edges = crossings(time, column(data, "v(xdut.sample_top)"), threshold, rising=False)
    if len(edges) < args.warmup + 4:
        raise MeasurementError(f"only {len(edges)} sampling edges")

    print("measuring the aperture delay on the warm-up samples", file=sys.stderr)
    delays = [aperture_delay(time, source, frozen_input(data, edge, args.settle, args.hold), edge)
              for edge in edges[:args.warmup]]
    delay = float(np.mean(delays))
    for index, value in enumerate(delays):
        print(f"warmup{index}_delay_ns = {value * 1e9:.4f}")
    print(f"aperture_delay_ns = {delay * 1e9:.4f}")

    results, _, _ = converter_results(data, reference, args.warmup, aperture=delay)
    errors = []
    for index, result in enumerate(results):
        errors.append(error_lsb(result["word"], result["ideal"]))
        print(f"word{index} = {result['word']}")
        print(f"ideal{index} = {result['ideal']:.3f}")
        print(f"error{index}_lsb = {errors[-1]:.3f}")
    _, largest = worst(errors)
    print(f"sine_error_lsb = {abs(largest):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
