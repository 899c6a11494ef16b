"""Logic and reset testbenches in Icarus."""
import argparse
import os
import sys
from pathlib import Path

from measure.icarus import IDEAL_PARAMETERS, MODEL_SOURCES, ROOT, SimulationError, compile_bench, figures, \
    model_plusargs, run_bench
from measure.waveform import run as run_main

BENCHES = {
    "logic": {
        "sources": ("benches/logic/logic_tb.sv",) + MODEL_SOURCES,
        "top": "logic_tb",
        "plusargs": model_plusargs(IDEAL_PARAMETERS, noise=False),
        "figures": ("failures", "cases"),
    },
    "reset": {
        "sources": ("benches/logic/reset_tb.sv", "rtl/sar_control.sv"),
        "top": "reset_tb",
        "plusargs": [],
        "figures": ("unknown_outputs", "reset_checks"),
    },
}


def run(name, folder):
    """Compile and run one testbench, print its progress and figures, and return its figures."""
    bench = BENCHES[name]
    program = compile_bench(bench["sources"], bench["top"], Path(folder) / f"{bench['top']}.vvp")
    output = run_bench(program, bench["plusargs"], folder)
    printed = figures(output)
    found = {name: value for name, value, _ in printed}
    missing = [figure for figure in bench["figures"] if figure not in found]
    if missing:
        raise SimulationError(f"{bench['top']} printed no {', '.join(missing)}")
    for _, _, line in printed:
        print(line, flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+", choices=sorted(BENCHES))
    parser.add_argument("--out", help="folder for the compiled benches (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name in arguments.benches:
        found = run(name, folder)
        if name == "reset" and found["unknown_outputs"] != 0:
            print(f"error: {found['unknown_outputs']:g} unknown outputs after reset", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    run_main(main, errors=(SimulationError,))
