"""Words, errors and power of a whole-converter transient."""
import math
import os
import sys

import numpy as np

from measure.waveform import MeasurementError, bench_arguments, column, crossings, read_bench, run, sample

BITS = 11
FULL_WORD = 2046


def clock_period(time, clock, threshold):
    """Median period between rising clock edges."""
    rising = crossings(time, clock, threshold, rising=True)
    if len(rising) < 3:
        raise MeasurementError("fewer than three clock edges")
    return float(np.median(np.diff(rising)))


def read_word(data, node, bits, at, threshold):
    """Binary word on the nodes node.format(0) (LSB) to node.format(bits - 1) at one instant."""
    word = 0
    for bit in range(bits):
        name = node.format(bit)
        level = sample(data["time"], column(data, f"v({name})"), at)[0]
        if abs(level - threshold) < 0.25 * threshold:
            raise MeasurementError(f"bit {name} at {at:.4g} s is {level:.3f} V, neither 0 nor 1")
        word |= int(level > threshold) << bit
    return word


def decode_words(data, threshold):
    """Each word at the middle of its DONE pulse, with the pulse's rising edge."""
    time = data["time"]
    done = column(data, "v(done)")
    rises = crossings(time, done, threshold, rising=True)
    falls = crossings(time, done, threshold, rising=False)
    words = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        middle = 0.5 * (rise + later[0])
        words.append((rise, read_word(data, "d{}", BITS, middle, threshold)))
    return words


def sampling_edge(edges, done_rise, period):
    """The SAMPLE_TOP falling edge that took the sample reported at this DONE."""
    earlier = edges[edges < done_rise - 10 * period]
    if len(earlier) == 0:
        raise MeasurementError(f"no sampling edge before the DONE at {done_rise:.4g} s")
    edge = earlier[-1]
    if done_rise - edge > 30 * period:
        raise MeasurementError(f"the sampling edge at {edge:.4g} s is too far before its DONE")
    return edge


def ideal_word(differential, reference):
    """Ideal 11-bit word for a differential input."""
    return 1023.0 + 1024.0 * differential / reference


def error_lsb(word, ideal):
    """Error of a word in 10-bit LSB."""
    return (word - ideal) / 2.0


def worst(values):
    """Index and value of the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to judge")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def mean_power(time, power, start, stop):
    """Mean of a power waveform over a window, by the trapezoid rule."""
    if not start < stop:
        raise MeasurementError("empty power window")
    window = (time > start) & (time < stop)
    points = np.concatenate(([start], time[window], [stop]))
    values = np.concatenate((sample(time, power, start), power[window], sample(time, power, stop)))
    return float(np.trapezoid(values, points) / (stop - start))


def converter_results(data, reference, warmup, aperture=0.0, expect=None):
    """Measured words after the warm-up, with their ideal values."""
    time = data["time"]
    supply = float(np.median(column(data, "v(vdda)")))
    threshold = 0.5 * supply
    period = clock_period(time, column(data, "v(clk)"), threshold)
    edges = crossings(time, column(data, "v(xdut.sample_top)"), threshold, rising=False)
    words = decode_words(data, threshold)
    if len(words) <= warmup:
        raise MeasurementError(f"only {len(words)} words, {warmup} of them warm-up")
    if expect is not None and len(words) - warmup != expect:
        raise MeasurementError(f"{len(words) - warmup} words after the warm-up, the bench gives {expect}")
    differential = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    results = []
    for rise, word in words[warmup:]:
        edge = sampling_edge(edges, rise, period)
        applied = sample(time, differential, edge - aperture)[0]
        results.append({"done": rise, "edge": edge, "word": word, "applied": applied,
                        "ideal": ideal_word(applied, reference)})
    return results, words, period


def analog_power(data, start, stop):
    """Mean power drawn from VDDA and VREF over a window, in W."""
    time = data["time"]
    power = (-column(data, "v(vdda)") * column(data, "i(vdda)")
             - column(data, "v(vref)") * column(data, "i(vref_source)"))
    return mean_power(time, power, start, stop)


def bias_pin_power(data, start, stop):
    """Mean power that the IBIAS pin hands to the bench's sink, in W.

    The sink's current comes from VDDA through the bias bank, so it is already in the analog power.
    """
    time = data["time"]
    power = column(data, "v(ibias)") * column(data, "i(vibias_sense)")
    return mean_power(time, power, start, stop)


def vref_deviation(data, reference, threshold):
    """Largest deviation of the VREF pin from the reference at the LATCH rising edges, in V."""
    time = data["time"]
    edges = crossings(time, column(data, "v(xdut.latch)"), threshold, rising=True)
    if len(edges) == 0:
        raise MeasurementError("no LATCH edges")
    return float(np.max(np.abs(sample(time, column(data, "v(vref)"), edges) - reference)))


def reference_voltage(value):
    """The nominal reference, from the command line or the corner's parameter."""
    if value is None:
        value = os.environ.get("SIGNOFF_VREF")
    if value is None:
        raise MeasurementError("no reference voltage given (--vref or SIGNOFF_VREF)")
    try:
        reference = float(value)
    except ValueError:
        raise MeasurementError(f"bad reference voltage {value}") from None
    if not math.isfinite(reference) or reference <= 0:
        raise MeasurementError(f"bad reference voltage {value}")
    return reference


def main(argv=None):
    parser = bench_arguments(__doc__, "conversion.txt", warmup=0, expect=4)
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_bench(args)
    results, words, period = converter_results(data, reference, args.warmup, expect=args.expect)
    print(f"{len(words)} words, clock period {period * 1e9:.3f} ns", file=sys.stderr)
    errors = []
    for index, result in enumerate(results):
        errors.append(error_lsb(result["word"], result["ideal"]))
        print(f"word{index} = {result['word']}")
        print(f"ideal{index} = {result['ideal']:.3f}")
        print(f"error{index}_lsb = {errors[-1]:.3f}")
    _, largest = worst(errors)
    print(f"error_lsb = {abs(largest):.4f}")

    # First word after reset
    everything, _, _ = converter_results(data, reference, 0, expect=args.expect + args.warmup)
    first = everything[0]
    print(f"first_word = {first['word']}")
    print(f"first_ideal = {first['ideal']:.3f}")
    print(f"first_error_lsb = {abs(error_lsb(first['word'], first['ideal'])):.4f}")

    first = max(args.warmup - 1, 0)
    start, stop = words[first][0], words[-1][0]
    samples = len(words) - 1 - first
    print(f"power window: {samples} whole samples from {start * 1e6:.4f} to {stop * 1e6:.4f} us", file=sys.stderr)
    print(f"power_uw = {analog_power(data, start, stop) * 1e6:.4f}")
    print(f"ibias_pin_uw = {bias_pin_power(data, start, stop) * 1e6:.4f}")
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    print(f"vref_deviation_mv = {vref_deviation(data, reference, threshold) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
