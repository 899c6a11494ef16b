"""Model parameters from block simulations, and the model's SNDR."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.icarus import SimulationError, run_sine
from measure.linearity import linearity, write_csv as write_linearity
from measure.spectrum import coherent_frequency, fft_figures, fit_figures, lsb_values, power_spectrum, write_csv
from measure.waveform import MeasurementError, run

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 1e3

# Block decks and the figures that each must print
DECKS = {
    "comparator": ("benches/model/comparator.sp",
                   ["vcm", "threshold_direct", "threshold_crossed", "delay_1mv", "regeneration_tau"]),
    "noise": ("benches/blocks/comparator_noise.sp",
              ["noise_fast_top_mv", "noise_slow_top_mv", "input_fast_ff", "input_slow_ff"]),
    "input_path": ("benches/model/input_path.sp",
                   ["aperture_delay_ns", "sample_capacitance", "ron_0", "ron_1", "ron_2", "ron_3", "ron_4"]),
}

# Capacitor groups of one DAC half, by the nodes of each capacitor
GROUPS = {("top", f"bottom{bit}"): f"cap{bit}" for bit in range(5, 10)}
GROUPS.update({("x", f"bottom{bit}"): f"cap{bit}" for bit in range(0, 5)})
GROUPS.update({("top", "bottom_extra"): "cap_extra", ("top", "x"): "cap_attenuation",
               ("x", "xref"): "cap_termination", ("top", "vssa"): "cap_fixed"})

# Modes: clock period, sample rate and the input frequency sought
MODES = {"fast": (1e9 / 57.6e6, 2.4e6, 1.2e6), "slow": (1e9 / 2.4e6, 100e3, 50e3)}
RECORD = 4096
# Codes left out at each end of the code density, wider than the chopped codes' largest offset of 4 LSB
LINEARITY_ENDS = 8
WARMUPS = 2
# Input level, -0.5 dB of full scale
LEVEL = 10 ** (-0.5 / 20)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def spice_init(folder):
    """Write the kit's ngspice start-up file, single-threaded, beside the decks."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise MeasurementError(f"no ngspice start-up file at {kit}")
    text = kit.read_text().replace("$PDK_ROOT", str(kit.parents[3])).replace("$PDK", "ihp-sg13g2")
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n" + text)


def nominal_header(header, folder):
    """A copy of the sample's header on the same corner without mismatch.

    .noise holds the comparator at one operating point, and a mismatch sample's offset pushes its
    cross-coupled preamp off balance there, so the noise deck runs on the corner's nominal devices.
    """
    text = Path(header).read_text()
    nominal = re.sub(r"^(\.lib\s+\S+\s+\S+)_mismatch\s*$", r"\1", text, flags=re.M)
    path = Path(folder) / "header_nominal.spice"
    path.write_text(nominal)
    return path


def deck_body(path):
    """A deck without its title line and .end, to go under the sample's header and netlist."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def run_deck(name, body, folder, header, netlist, expect):
    """Run one deck on the sample's models and cells, and return the figures that it must print."""
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    deck = Path(folder) / f"model_{name}.sp"
    deck.write_text(f"Model parameters: {name}\n.include {header}\n.include {netlist}\n{body}.end\n")
    log = Path(folder) / f"model_{name}.log"
    print(f"model: running the {name} deck", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on the {name} deck, see {log}")
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    if errors:
        raise MeasurementError(f"the {name} deck printed '{errors[0]}', see {log}")
    found = figures(result.stdout)
    missing = [figure for figure in expect if figure not in found]
    if missing:
        raise MeasurementError(f"the {name} deck printed no {', '.join(missing)}, see {log}")
    return found


def subcircuit(netlist, name):
    """The instance lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1].lower() == name
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not lines:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return lines


def capacitors(netlist):
    """Each cap_cmim of the C-DAC as (name, node, node, parameters)."""
    found = []
    for line in subcircuit(netlist, "cdac"):
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim":
            found.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), " ".join(fields[4:])))
    if len(found) < 60:
        raise MeasurementError(f"only {len(found)} cap_cmim in the C-DAC")
    return found


def wire_loads(core):
    """The core's estimated wire loads to VSSA on TOP and X of the P side, as cparasitic values."""
    loads = {}
    for line in core.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[3].lower() == "cparasitic" and fields[2].upper() == "VSSA":
            loads[fields[1].lower()] = fields[4]
    for node in ("topp", "xp"):
        if node not in loads:
            raise MeasurementError(f"no wire load on {node} in the core")
    return {"top": loads["topp"], "x": loads["xp"]}


def capacitor_deck(netlist, core):
    """An AC deck that measures every C-DAC capacitor of both halves alone, and the wire loads."""
    lines, names = [], []
    for side in ("p", "n"):
        for name, _, _, parameters in capacitors(netlist):
            node = f"{side}_{name}"
            lines.append(f"v{node} {node} 0 dc 0 ac 1")
            lines.append(f"{name}_{side} {node} 0 cap_cmim {parameters}")
            names.append(node)
        for node, value in wire_loads(core).items():
            wire = f"{side}_wire_{node}"
            lines.append(f"v{wire} {wire} 0 dc 0 ac 1")
            lines.append(f"x{wire} {wire} 0 cparasitic {value}")
            names.append(wire)
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg", "let omega = 2*pi*1e6"]
    for name in names:
        lines.append(f"let c_{name} = mag(i(v{name}))/omega")
        lines.append(f'echo "c_{name} = $&c_{name}"')
    lines += [".endc"]
    return "\n".join(lines) + "\n", [f"c_{name}" for name in names]


def group_capacitors(netlist, measured):
    """Sum each half's capacitors into the model's groups."""
    groups = {}
    for side in ("p", "n"):
        for name, plus, minus, _ in capacitors(netlist):
            key = GROUPS.get((plus, minus)) or GROUPS.get((minus, plus))
            if key is None:
                continue
            groups[f"{key}_{side}"] = groups.get(f"{key}_{side}", 0.0) + measured[f"c_{side}_{name}"]
    for key in list(GROUPS.values()):
        for side in ("p", "n"):
            if f"{key}_{side}" not in groups:
                raise MeasurementError(f"no capacitor in group {key} of the {side} half")
    return groups


def block_parameters(folder, header, netlist_path, vref, temperature):
    """Run the block decks and turn their figures into the model's parameters."""
    spice_init(folder)
    netlist = Path(netlist_path).read_text()
    core = (ROOT / "design/cluvik_core.spice").read_text()
    results = {}
    for name, (path, expect) in DECKS.items():
        deck_header = nominal_header(header, folder) if name == "noise" else header
        results[name] = run_deck(name, deck_body(ROOT / path), folder, deck_header, netlist_path, expect)
    body, names = capacitor_deck(netlist, core)
    results["capacitors"] = run_deck("capacitors", body, folder, header, netlist_path, names)
    groups = group_capacitors(netlist, results["capacitors"])

    comparator = results["comparator"]
    noise = results["noise"]
    path = results["input_path"]
    parameters = {
        "vref": vref,
        "vcm": comparator["vcm"],
        "source_resistance": SOURCE_RESISTANCE,
        "temperature": temperature + 273.15,
        "sample_capacitance_p": path["sample_capacitance"],
        "sample_capacitance_n": path["sample_capacitance"],
        "threshold_direct": comparator["threshold_direct"],
        "threshold_crossed": comparator["threshold_crossed"],
        "noise_fast": noise["noise_fast_top_mv"] * 1e-3,
        "noise_slow": noise["noise_slow_top_mv"] * 1e-3,
        "delay_1mv": comparator["delay_1mv"],
        "regeneration_tau": comparator["regeneration_tau"],
    }
    for index in range(5):
        parameters[f"ron_{index}"] = path[f"ron_{index}"]

    # TOP carries the fixed capacitor, its wire and the comparator input, and X its wire
    input_capacitance = noise["input_fast_ff"] * 1e-15
    for side in ("p", "n"):
        for key in [f"cap{bit}" for bit in range(10)] + ["cap_extra", "cap_attenuation", "cap_termination"]:
            parameters[f"{key}_{side}"] = groups[f"{key}_{side}"]
        wires = results["capacitors"]
        parameters[f"cap_top_{side}"] = (groups[f"cap_fixed_{side}"] + wires[f"c_{side}_wire_top"]
                                         + input_capacitance)
        parameters[f"cap_x_{side}"] = wires[f"c_{side}_wire_x"]
    aperture = path["aperture_delay_ns"]
    return parameters, aperture


def write_parameters(path, parameters, source):
    """Write the model's parameter file."""
    lines = [f"# Cluvik model parameters, written by measure/model.py from {source}"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def convert_sine(folder, parameters, mode, frequency, amplitude, samples, warmups=WARMUPS, phase=0.0, noise=True,
                 seed=1):
    """Words and sampling instants of the model converting a sine."""
    period, _, _ = MODES[mode]
    print(f"model: converting {samples} {mode} samples of a {frequency:.7g} Hz sine", file=sys.stderr, flush=True)
    try:
        words, instants = run_sine(folder, parameters, period, frequency, amplitude, samples, warmups=warmups,
                                   phase=phase, mode=int(mode == "fast"), noise=noise, seed=seed)
    except SimulationError as error:
        raise MeasurementError(str(error)) from error
    return np.array(words, dtype=np.int64), np.array(instants)


def sndr(folder, parameters, mode, vref, seed):
    """SNDR of a coherent sine near the mode's target frequency, by sine fit and by FFT."""
    _, rate, target = MODES[mode]
    frequency, _ = coherent_frequency(rate, target, RECORD)
    words, _ = convert_sine(folder, parameters, mode, frequency, LEVEL * vref, RECORD, seed=seed)
    return fit_figures(words), fft_figures(words), frequency, words


def read_parameters(path):
    """The model's parameter file as a dictionary."""
    parameters = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}: cannot read '{line}'")
        parameters[fields[0]] = float(fields[1])
    return parameters


def ktc_noise(parameters):
    """kT/C on each top plate, differential, in volts rms."""
    total = sum(parameters[f"cap{bit}_p"] for bit in range(5, 10)) + parameters["cap_extra_p"]
    total += parameters["cap_top_p"] + parameters["cap_attenuation_p"]
    return math.sqrt(2 * BOLTZMANN * parameters["temperature"] / total)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters-only", action="store_true", help="stop after writing the parameters")
    parser.add_argument("--spectra", action="store_true", help="write each mode's spectrum as a CSV file")
    parser.add_argument("--linearity", type=int, metavar="WORDS",
                        help="also measure DNL and INL by code density over this many fast samples")
    args = parser.parse_args(argv)

    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vref = float(environment("SIGNOFF_VREF"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED") or "0"

    parameters, aperture = block_parameters(folder, header, netlist, vref, temperature)
    source = f"corner {corner}, mismatch sample {seed}"
    write_parameters(Path(folder) / "parameters.txt", parameters, source)
    print("model: the comparator noise is an estimate from .noise, on the corner's devices without mismatch",
          file=sys.stderr, flush=True)
    print(f"aperture_delay_ns = {aperture:.4f}")
    print(f"sample_capacitance_pf = {parameters['sample_capacitance_p'] * 1e12:.4f}")
    print(f"comparator_noise_fast_mv = {parameters['noise_fast'] * 1e3:.4f}")
    print(f"comparator_noise_slow_mv = {parameters['noise_slow'] * 1e3:.4f}")
    print(f"ktc_noise_mv = {ktc_noise(parameters) * 1e3:.4f}")
    if args.parameters_only:
        return 0

    for mode in ("fast", "slow"):
        fit, fft, frequency, words = sndr(folder, Path(folder) / "parameters.txt", mode, vref, int(seed) + 1)
        if args.spectra:
            _, rate, _ = MODES[mode]
            write_csv(Path(folder) / f"spectrum_{mode}.csv", power_spectrum(lsb_values(words)), len(words), rate)
        print(f"sndr_{mode}_frequency_hz = {frequency:.2f}")
        print(f"sndr_{mode}_db = {fit['sndr_db']:.3f}")
        print(f"sndr_{mode}_fft_db = {fft['sndr_db']:.3f}")
        print(f"sfdr_{mode}_db = {fft['sfdr_db']:.3f}")
        print(f"enob_{mode} = {fit['enob']:.3f}")

    # Code density of a sine just beyond full scale, so that every code is hit
    if args.linearity:
        _, rate, _ = MODES["fast"]
        frequency, _ = coherent_frequency(rate, 0.1e6, args.linearity)
        words, _ = convert_sine(folder, Path(folder) / "parameters.txt", "fast", frequency, 1.02 * vref,
                                args.linearity, seed=int(seed) + 1)
        result = linearity(words, "sine", ends=LINEARITY_ENDS)
        write_linearity(Path(folder) / "linearity.csv", result)
        for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
            print(f"{name}_lsb = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    run(main)
