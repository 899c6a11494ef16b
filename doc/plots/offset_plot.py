"""Offset of each chop phase and of the word over the mismatch samples of an offset run."""
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

FIGURES = ("phase1_offset_lsb", "phase2_offset_lsb", "offset_lsb")


def read_samples(folder):
    """Per-sample figures from the post logs of an offset run."""
    samples = {name: [] for name in FIGURES}
    logs = sorted(glob.glob(os.path.join(folder, "tt_sample_*", "post.log")))
    if not logs:
        raise SystemExit(f"no offset samples in {folder}")
    for log in logs:
        text = open(log).read()
        for name in FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if match is None:
                raise SystemExit(f"{log} has no {name}")
            samples[name].append(float(match.group(1)))
    return {name: np.array(values) for name, values in samples.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the offset bench's folder of a signoff run, for example "
                                       "build/signoff/cluvik/spec/offset")
    parser.add_argument("--out", default="doc/plots/offset.png")
    args = parser.parse_args(argv)

    samples = read_samples(args.folder)
    count = len(samples["offset_lsb"])
    print(f"plotting {count} offset samples", file=sys.stderr)
    index = np.arange(1, count + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(index, samples["phase1_offset_lsb"], "o", label="conversion 1 alone", color="tab:blue")
    axes.plot(index, samples["phase2_offset_lsb"], "s", label="conversion 2 alone", color="tab:orange")
    axes.plot(index, samples["offset_lsb"], "D", label="word, both phases", color="black")
    axes.axhspan(-2, 2, color="tab:green", alpha=0.12, label="limit, 3 sigma within +-2 LSB")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset (LSB)")
    axes.set_title("Front-end offset at tt, schematic", fontsize=10)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
