"""Datasheet plots from the records that make records leaves under build/records."""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DECISION = re.compile(r"^decision: (\S+) mV (\S+) ps$")


def read_csv(path):
    """Columns of a CSV file by header name."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def decisions(log):
    """Overdrive in mV and decision time in ps from a decision-sweep log."""
    points = [DECISION.match(line.strip()) for line in Path(log).read_text().splitlines()]
    points = [(float(match.group(1)), float(match.group(2))) for match in points if match]
    if not points:
        sys.exit(f"plots: no decision points in {log}")
    return zip(*points)


MODEL = Path("model/spec/model_records/tt_sample_1")
DECISIONS = [("tt", "decision_tt/spec/decision_sweep/tt/run.log"),
             ("ss_cold, 0 C", "decision_ss_cold/spec/decision_sweep/ss_cold_temp_0.0/run.log"),
             ("ss_cold, 70 C", "decision_ss_cold/spec/decision_sweep/ss_cold_temp_70.0/run.log")]


def spectrum(records, pictures, mode, label):
    columns = read_csv(records / MODEL / f"spectrum_{mode}.csv")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot([value / 1e3 for value in columns["frequency_hz"][1:]], columns["power_dbfs"][1:], linewidth=0.6)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(label, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(pictures / f"spectrum_{mode}.png")
    plt.close(figure)


def linearity(records, pictures, label):
    columns = read_csv(records / MODEL / "linearity.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(columns["code"], columns["dnl_lsb"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(columns["code"], columns["inl_lsb"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    upper.set_title(label, fontsize=9)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(pictures / "linearity.png")
    plt.close(figure)


def decision_time(records, pictures, cases, run):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, log in cases:
        overdrive, delay = decisions(records / log)
        axes.semilogx(overdrive, [value / 1e3 for value in delay], marker="o", markersize=3, label=name)
    axes.set_xlabel("Input beyond the threshold (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.set_title(f"Comparator schematic with estimated wire loads, fast bias ({run})", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(pictures / "decision_time.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--pictures", default="doc/plots")
    parser.add_argument("--run", required=True, help="the commit whose records these are, for the titles")
    args = parser.parse_args(argv)
    records, pictures = Path(args.records), Path(args.pictures)
    pictures.mkdir(parents=True, exist_ok=True)

    print("plots: model spectra", file=sys.stderr)
    spectrum(records, pictures, "fast", f"Model, tt, mismatch sample 1, fast mode, -0.5 dBFS ({args.run})")
    spectrum(records, pictures, "slow", f"Model, tt, mismatch sample 1, slow mode, -0.5 dBFS ({args.run})")
    print("plots: DNL and INL", file=sys.stderr)
    linearity(records, pictures, f"Model, tt, mismatch sample 1, code density of 65536 samples ({args.run})")
    print("plots: decision time", file=sys.stderr)
    decision_time(records, pictures, DECISIONS, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
