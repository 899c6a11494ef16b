"""Icarus Verilog compilation and runs of the model and logic testbenches."""
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ("model/cluvik_model.sv", "rtl/sar_control.sv")
IDEAL_PARAMETERS = ROOT / "tests/cases/model_ideal.txt"
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
TIMEOUT = 1800


class SimulationError(Exception):
    """A tool is missing, a compilation failed or a run did not finish."""


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")


def compile_bench(sources, top, program):
    """Compile the sources, relative to the project's root, into one vvp program."""
    require_tools()
    program = Path(program).resolve()
    program.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)] + [str(ROOT / source) for source in sources]
    print(f"compiling {top} into {program}", file=sys.stderr)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise SimulationError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return program


def run_bench(program, plusargs=(), folder=None, timeout=TIMEOUT):
    """Run a compiled program, echo its progress lines to stderr as they come, and return its output."""
    require_tools()
    program = Path(program).resolve()
    command = ["vvp", "-n", str(program)] + [f"+{argument}" for argument in plusargs]
    print(f"running {' '.join(command)}", file=sys.stderr)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    began_wall = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder)
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if not FIGURE.match(line.strip()):
                print(line, end="", file=sys.stderr)
        status = process.wait()
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
    output = "".join(lines)
    if timed_out:
        raise SimulationError(f"{program} did not finish in {timeout} s")
    if status != 0 or "FATAL" in output or "ERROR" in output:
        causes = [line.strip() for line in lines if "FATAL" in line or "ERROR" in line]
        raise SimulationError(f"{program} failed with exit status {status}: {' '.join(causes) or 'no message'}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    print(f"{program.name} ran in {time.monotonic() - began_wall:.1f} s ({cpu:.1f} s of CPU)", file=sys.stderr)
    return output


def figures(text):
    """The name = number lines of a run, as the name, the value and the line."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2)), line.strip()))
    return found


def model_plusargs(parameters, noise=True, seed=1):
    return [f"parameters={Path(parameters).resolve()}", f"noise={int(bool(noise))}", f"seed={int(seed)}"]


def run_sine(folder, parameters, period_ns, frequency, amplitude, samples, warmups=2, phase=0.0, mode=1,
             noise=True, seed=1):
    """Convert a sine on the model and return its words and sampling instants in seconds."""
    folder = Path(folder)
    program = compile_bench(("benches/model/sine_tb.sv",) + MODEL_SOURCES, "sine_tb", folder / "sine_tb.vvp")
    words_path = folder / "words.txt"
    if words_path.exists():
        words_path.unlink()
    plusargs = model_plusargs(parameters, noise, seed) + [
        f"period_ns={period_ns!r}", f"frequency={frequency!r}", f"amplitude={amplitude!r}", f"phase={phase!r}",
        f"samples={int(samples)}", f"warmups={int(warmups)}", f"mode={int(mode)}", f"words={words_path.resolve()}"]
    run_bench(program, plusargs, folder)
    return read_words(words_path, samples)


def read_words(path, samples):
    """Words and sampling instants from a sine testbench's words file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the sine testbench wrote no {path}")
    words, instants = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            words.append(int(fields[0]))
            instants.append(float(fields[1]))
        except ValueError:
            raise SimulationError(f"{path} line {number} is not a word and a time: {line!r}") from None
    if len(words) != samples:
        raise SimulationError(f"{path} holds {len(words)} words, not {samples}")
    return words, instants
