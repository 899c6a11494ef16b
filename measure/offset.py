"""Front-end offset over both chop phases."""
import argparse
import os
import sys

import numpy as np

from measure.conversion import converter_results, error_lsb, read_word, reference_voltage
from measure.waveform import MeasurementError, column, read_wrdata, sample

DAC_BITS = 10
# Cycles after the sampling edge at which each conversion's last bit has settled on the DAC
CODE1_CYCLES = 11.0
CODE2_CYCLES = 21.75


def dac_code(data, at, threshold):
    """P-side DAC code at one instant."""
    return read_word(data, "xdut.dp{}", DAC_BITS, at, threshold)


def residue(data, at):
    """Differential top-plate voltage at one instant, in V."""
    time = data["time"]
    return (sample(time, column(data, "v(xdut.x_core.topp)"), at)[0]
            - sample(time, column(data, "v(xdut.x_core.topn)"), at)[0])


def phase_results(data, reference, warmup):
    """Word, both codes and both residues of every sample after the warm-up."""
    results, _, period = converter_results(data, reference, warmup)
    threshold = 0.5 * float(np.median(column(data, "v(vdda)")))
    for result in results:
        first, second = result["edge"] + CODE1_CYCLES * period, result["edge"] + CODE2_CYCLES * period
        result["code1"], result["code2"] = dac_code(data, first, threshold), dac_code(data, second, threshold)
        result["residue1"], result["residue2"] = residue(data, first), residue(data, second)
        if result["code1"] + result["code2"] != result["word"]:
            raise MeasurementError(f"codes {result['code1']} and {result['code2']} do not add up to the word "
                                   f"{result['word']}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="offset.txt")
    parser.add_argument("--warmup", type=int, default=1)
    parser.add_argument("--vref")
    args = parser.parse_args(argv)

    reference = reference_voltage(args.vref)
    data = read_wrdata(os.path.join(args.folder, args.file))
    results = phase_results(data, reference, args.warmup)
    for index, result in enumerate(results):
        print(f"word{index} = {result['word']}")
        print(f"ideal{index} = {result['ideal']:.3f}")
        print(f"code1_{index} = {result['code1']}")
        print(f"code2_{index} = {result['code2']}")
        print(f"residue1_{index}_mv = {result['residue1'] * 1e3:.4f}")
        print(f"residue2_{index}_mv = {result['residue2'] * 1e3:.4f}")
    ideal_code = np.array([r["ideal"] / 2 for r in results])
    phase1 = float(np.mean([r["code1"] for r in results] - ideal_code))
    phase2 = float(np.mean([r["code2"] for r in results] - ideal_code))
    offset = float(np.mean([error_lsb(r["word"], r["ideal"]) for r in results]))
    print(f"phase1_offset_lsb = {phase1:.4f}")
    print(f"phase2_offset_lsb = {phase2:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
