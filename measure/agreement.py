"""Sine samples against the ideal at the effective sampling instant."""
import os
import sys

import numpy as np

from measure.conversion import converter_results, error_lsb, ideal_word, reference_voltage, worst
from measure.model import block_parameters, convert_sine, figures, write_parameters
from measure.residue import MID_CODE, held_input, held_value, lsb_volts, step_gain, top_difference
from measure.waveform import MeasurementError, bench_arguments, column, crossings, read_bench, run, sample, slope_at

# Samples at a rising and a falling zero crossing
CROSSINGS = 2
# Times after the input path's edge at which its DAC holds the first trial code and then bit 8
PATH_SETTLE = 15e-9
PATH_STEP = 21e-9
MEASURED = 4
DELAY_AGREEMENT = 0.2e-9


def delay_of(time, source, held, edge):
    """Delay from the effective sampling instant to the edge, from the held value and the source's slope."""
    slope = slope_at(time, source, edge)
    if abs(slope) < 1e5:
        raise MeasurementError(f"the input hardly moves at the edge {edge:.4g} s")
    return (sample(time, source, edge)[0] - held) / slope, slope


def crossing_delays(time, source, helds, edges):
    """Aperture delay as the mean over a rising and a falling crossing, and the held values' DC error.

    A DC error e in both held values moves the two delays by -e over each slope, so it cancels in the mean,
    and half the difference of the delays times the first slope is -e.
    """
    (first, first_slope), (second, second_slope) = (delay_of(time, source, held, edge)
                                                    for held, edge in zip(helds, edges))
    if first_slope * second_slope > 0:
        raise MeasurementError("both crossings have the same direction")
    return 0.5 * (first + second), -0.5 * (first - second) * first_slope


def path_held(data, edge, reference, settle=PATH_SETTLE, step=PATH_STEP):
    """Held input of the input path alone, from its top plates with the DAC at the first trial code.

    Bit 8 steps the DAC by VREF/2 differential after settle, and the top plates' step over it gives the
    attenuation.
    """
    before = top_difference(data, edge + settle, "xpath")
    after = top_difference(data, edge + step, "xpath")
    gain = step_gain(before, after, reference, f"the input path's DAC step after {edge:.4g} s")
    return held_value(MID_CODE, before, gain, reference)


def path_delay(data, warmup, reference, threshold):
    """Aperture delay of the input path alone, at the same two crossings."""
    time = data["time"]
    edges = crossings(time, column(data, "v(path_sample_top)"), threshold, rising=False)
    if len(edges) < warmup + CROSSINGS:
        raise MeasurementError(f"only {len(edges)} sampling edges of the input path alone")
    edges = edges[warmup:warmup + CROSSINGS]
    source = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    helds = [path_held(data, edge, reference) for edge in edges]
    return crossing_delays(time, source, helds, edges)


def sine_settings(folder):
    """Frequency, differential amplitude and zero time of the deck's sine, from its log."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            found = figures(handle.read())
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    names = ("sine_frequency_hz", "sine_amplitude_v", "sine_zero_s")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the deck printed no {', '.join(missing)}")
    return tuple(found[name] for name in names)


def run_header(folder):
    """The models, options and parameters at the top of this run's deck, as a header for the block decks."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    header = []
    for line in lines[1:]:
        if line.lower().startswith(".include") and line.split()[-1].endswith("cells.spice"):
            break
        header.append(line)
    else:
        raise MeasurementError(f"{path} includes no cells.spice after its header")
    if not any(line.lower().startswith(".lib") for line in header) or not any(
            line.lower().startswith(".temp") for line in header):
        raise MeasurementError(f"{path} has no models or temperature ahead of its cells")
    output = os.path.join(folder, "model_header.spice")
    with open(output, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return output


def model_lag(parameters):
    """The model's tracking time constant at mid-scale."""
    return (parameters["source_resistance"] + parameters["ron_2"]) * parameters["sample_capacitance_p"]


def model_words(folder, parameters, path, sine, edges, delay, count):
    """Words of the model, noise off, converting the deck's sine at the transistors' effective instants.

    The model samples at its own SAMPLE_TOP edges through its lag, so the sine's phase is shifted until the
    model's effective instants fall on the transistors' edges less the input path's delay.
    """
    frequency, amplitude, zero = sine
    _, instants = convert_sine(folder, path, "fast", frequency, amplitude, count, noise=False)
    lag = model_lag(parameters)
    shifts = [(edge - delay - zero) - (instant - lag) for edge, instant in zip(edges, instants[-len(edges):])]
    if max(shifts) - min(shifts) > 50e-12:
        raise MeasurementError("the model's sampling instants do not keep the transistors' period")
    phase = 2 * np.pi * frequency * float(np.mean(shifts))
    words, _ = convert_sine(folder, path, "fast", frequency, amplitude, count, phase=phase, noise=False)
    return words[-len(edges):]


def main(argv=None):
    parser = bench_arguments(__doc__, "agreement.txt", warmup=0)
    parser.add_argument("--transistors-only", action="store_true", help="leave out the model's half")
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_bench(args)
    time = data["time"]
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    source = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    results, _, period = converter_results(data, reference, args.warmup, expect=CROSSINGS + MEASURED)
    lsb = lsb_volts(reference)

    print("measuring the aperture delay at two zero crossings", file=sys.stderr)
    edges = [result["edge"] for result in results[:CROSSINGS]]
    helds = [held_input(data, edge, period, reference, threshold)[0] for edge in edges]
    delay, midscale = crossing_delays(time, source, helds, edges)
    alone, alone_midscale = path_delay(data, args.warmup, reference, threshold)
    print(f"aperture_delay_ns = {delay * 1e9:.4f}")
    print(f"midscale_error_lsb = {midscale / lsb:.4f}")
    print(f"path_delay_ns = {alone * 1e9:.4f}")
    print(f"path_midscale_error_lsb = {alone_midscale / lsb:.4f}")
    if abs(delay - alone) > DELAY_AGREEMENT:
        raise MeasurementError(f"the converter's aperture delay of {delay * 1e9:.3f} ns and the input path's of "
                               f"{alone * 1e9:.3f} ns differ by more than {DELAY_AGREEMENT * 1e9:.1f} ns")

    errors = []
    for index, result in enumerate(results[CROSSINGS:]):
        ideal = ideal_word(sample(time, source, result["edge"] - delay)[0], reference)
        errors.append(error_lsb(result["word"], ideal))
        print(f"word{index} = {result['word']}")
        print(f"ideal{index} = {ideal:.3f}")
        print(f"error{index}_lsb = {errors[-1]:.3f}")
    _, largest = worst(errors)
    print(f"sine_error_lsb = {abs(largest):.4f}")
    if args.transistors_only:
        return 0

    # Model half, on parameters from this corner's block decks
    print("agreement: the model's parameters from the block decks", file=sys.stderr)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not (netlist and temperature):
        raise MeasurementError("SIGNOFF_NETLIST and SIGNOFF_TEMP must be set for the model's half")
    header = run_header(args.folder)
    parameters, _ = block_parameters(args.folder, header, netlist, reference, float(temperature))
    parameters_path = os.path.join(args.folder, "parameters.txt")
    write_parameters(parameters_path, parameters, f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}")
    measured = results[CROSSINGS:]
    count = CROSSINGS + MEASURED
    words = model_words(args.folder, parameters, parameters_path, sine_settings(args.folder),
                        [result["edge"] for result in measured], alone, count)
    differences = []
    for index, (result, word) in enumerate(zip(measured, words)):
        differences.append((int(word) - result["word"]) / 2)
        print(f"model_word{index} = {int(word)}")
    _, largest = worst(differences)
    print(f"model_error_lsb = {abs(largest):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
