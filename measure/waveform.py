"""Waveform files written by ngspice."""
import argparse
import os
import sys

import numpy as np


class MeasurementError(Exception):
    """A bench result that can't be read or judged."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no 'time' header")
    if not rows:
        raise MeasurementError(f"{path} has no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path} has a garbled line: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows that do not match its header")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return {name: table[:, index] for index, name in enumerate(header)}


def column(data, name):
    """Return one vector, failing loudly when the bench did not write it."""
    key = name.lower()
    for candidate in data:
        if candidate.lower() == key:
            return data[candidate]
    raise MeasurementError(f"no vector {name} in the data")


def sample(time, values, at):
    """Linear interpolation at the given times, inside the simulated span only."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasurementError(f"sample time outside the simulated span {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(at, time, values)


def slope_at(time, values, at, step=0.5e-9):
    """Slope of a waveform at one instant, in V/s."""
    return (sample(time, values, at + step)[0] - sample(time, values, at - step)[0]) / (2 * step)


def crossings(time, values, level, rising=True):
    """Times at which a waveform crosses a level in one direction."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bench_arguments(description, file, warmup=None, expect=None, reference=True):
    """Arguments of a measurement that reads one bench's waveform file."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default=file)
    if warmup is not None:
        parser.add_argument("--warmup", type=int, default=warmup)
    if expect is not None:
        parser.add_argument("--expect", type=int, default=expect, help="words the bench gives after the warm-up")
    if reference:
        parser.add_argument("--vref")
    return parser


def read_bench(args):
    """Read the waveform file named by a measurement's arguments."""
    path = os.path.join(args.folder, args.file)
    print(f"reading {path}", file=sys.stderr)
    return read_wrdata(path)


def run(main, errors=(MeasurementError,)):
    """Exit with main's status, or with 1 and the message after an expected error."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
