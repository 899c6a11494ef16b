"""Front-end offset over both chop phases."""
import numpy as np

from measure.conversion import converter_results, error_lsb, reference_voltage
from measure.residue import conversions, lsb_volts
from measure.waveform import MeasurementError, bench_arguments, column, read_bench, run


def phase_results(data, reference, warmup, expect):
    """Word, codes, residues and held values of every sample after the warm-up."""
    results, _, period = converter_results(data, reference, warmup, expect=expect)
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    lsb = lsb_volts(reference)
    for result in results:
        result["gain"], result["phases"] = conversions(data, result["edge"], period, reference, threshold)
        first, second = result["phases"]

        # Second code from the word
        # Its last bit either keeps the trial's 1 or clears it, so no other code fits the last trial.
        second["code"] = result["word"] - first["code"]
        if second["code"] | 1 != second["trial"]:
            raise MeasurementError(f"the word {result['word']} less the first code {first['code']} gives "
                                   f"{second['code']}, which the second conversion's last trial "
                                   f"{second['trial']} cannot end in")
        for phase in result["phases"]:
            phase["offset"] = (phase["held"] - result["applied"]) / lsb
            phase["code_offset"] = phase["code"] - result["ideal"] / 2
    return results


def main(argv=None):
    parser = bench_arguments(__doc__, "offset.txt", warmup=0, expect=1)
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    results = phase_results(read_bench(args), reference, args.warmup, args.expect)
    for index, result in enumerate(results):
        print(f"word{index} = {result['word']}")
        print(f"ideal{index} = {result['ideal']:.3f}")
        print(f"attenuation{index} = {result['gain']:.5f}")
        for number, phase in enumerate(result["phases"], start=1):
            print(f"code{number}_{index} = {phase['code']}")
            print(f"residue{number}_{index}_mv = {phase['residue'] * 1e3:.4f}")

    # Residue offsets are continuous and carry no comparator offset, which the codes show
    phase1 = float(np.mean([result["phases"][0]["offset"] for result in results]))
    phase2 = float(np.mean([result["phases"][1]["offset"] for result in results]))
    code1 = float(np.mean([result["phases"][0]["code_offset"] for result in results]))
    code2 = float(np.mean([result["phases"][1]["code_offset"] for result in results]))
    word = float(np.mean([error_lsb(result["word"], result["ideal"]) for result in results]))
    print(f"phase1_code_offset_lsb = {code1:.4f}")
    print(f"phase2_code_offset_lsb = {code2:.4f}")
    print(f"phase1_offset_lsb = {phase1:.4f}")
    print(f"phase2_offset_lsb = {phase2:.4f}")
    print(f"word_offset_lsb = {word:.4f}")
    print(f"offset_lsb = {0.5 * (phase1 + phase2):.4f}")
    return 0


if __name__ == "__main__":
    run(main)
