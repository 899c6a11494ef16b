"""Words of a moving input against their own held charge."""
import numpy as np

from measure.conversion import converter_results, error_lsb, ideal_word, reference_voltage, worst
from measure.residue import MID_CODE, held_input, lsb_volts
from measure.waveform import bench_arguments, column, read_bench, run, slope_at


def main(argv=None):
    parser = bench_arguments(__doc__, "moving.txt", warmup=0, expect=8)
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_bench(args)
    time = data["time"]
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    source = column(data, "v(vinp_source)") - column(data, "v(vinn_source)")
    results, _, period = converter_results(data, reference, args.warmup, expect=args.expect)
    lsb = lsb_volts(reference)

    # Each word against the word that its two held values give
    errors = []
    for index, result in enumerate(results):
        edge = result["edge"]
        held, _, phases = held_input(data, edge, period, reference, threshold)
        outward = np.sign(held) * slope_at(time, source, edge) / lsb
        errors.append(error_lsb(result["word"], ideal_word(held, reference)))
        print(f"word{index} = {result['word']}")
        for number, phase in enumerate(phases, start=1):
            print(f"held{number}_{index} = {MID_CODE + phase['held'] / lsb:.3f}")
        print(f"outward_slope{index}_lsb_per_ns = {outward * 1e-9:.3f}")
        print(f"error{index}_lsb = {errors[-1]:.3f}")
    _, largest = worst(errors)
    print(f"error_lsb = {abs(largest):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
