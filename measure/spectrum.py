"""Words files, and the SNDR, SFDR and ENOB of a sine record in 10-bit LSB."""
import argparse
import math
import sys

import numpy as np
from scipy.signal import windows

from measure.conversion import FULL_WORD
from measure.waveform import MeasurementError, run

MID_WORD = 1023
MIN_WORDS = 64
FULL_SCALE_POWER = 512.0 ** 2 / 2
# Main-lobe half-width in bins
LOBES = {"none": 0, "blackman-harris": 4}
FIT_ITERATIONS = 50
FIT_TOLERANCE_BINS = 1e-9
SCAN_STEPS_PER_BIN = 8
COHERENCE_BINS = 0.01
EVEN_SPACING = 0.01


def parse_line(path, number, line):
    """Word and optional sampling time of one line."""
    fields = line.split()
    if len(fields) > 2:
        raise MeasurementError(f"{path} line {number} has more than two columns: {line.strip()!r}")
    try:
        word = int(fields[0])
        time = float(fields[1]) if len(fields) == 2 else None
    except ValueError:
        raise MeasurementError(f"{path} line {number} is not a word: {line.strip()!r}") from None
    if not 0 <= word <= FULL_WORD:
        raise MeasurementError(f"{path} line {number} holds the word {word}, outside 0 to {FULL_WORD}")
    if time is not None and not np.isfinite(time):
        raise MeasurementError(f"{path} line {number} has a time that is not finite")
    return word, time


def read_words(path):
    """Words and their sampling times (None when the file has no times) from a words file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    rows = [parse_line(path, number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise MeasurementError(f"{path} holds no words")

    # Check the time column
    timed = [time is not None for _, time in rows]
    if any(timed) and not all(timed):
        raise MeasurementError(f"{path} gives a sampling time on some lines only")
    words = np.array([word for word, _ in rows], dtype=np.int64)
    if not all(timed):
        return words, None
    times = np.array([time for _, time in rows])
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{path} has sampling times that do not increase")
    return words, times


def check_record(words, minimum):
    """The words as integers, failing on a record that is too short or holds a bad word."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size == 0:
        raise MeasurementError("the record holds no words")
    if (not np.issubdtype(words.dtype, np.number) or not np.all(np.isfinite(words))
            or np.any(words != np.round(words))):
        raise MeasurementError("the record holds a word that is not an integer")
    if np.any(words < 0) or np.any(words > FULL_WORD):
        raise MeasurementError(f"the record holds a word outside 0 to {FULL_WORD}")
    if words.size < minimum:
        raise MeasurementError(f"the record holds {words.size} words, fewer than the {minimum} it needs")
    return words.astype(np.int64)


def lsb_values(words):
    """Words as 10-bit LSB from mid-scale."""
    return (np.asarray(words, dtype=float) - MID_WORD) / 2.0


def coherent_frequency(rate, target, length):
    """Frequency and cycle count of the odd count prime to the length nearest the target, below half the rate.

    Of two counts equally near the target the lower is taken.
    """
    if not 0 < target <= rate / 2:
        raise MeasurementError(f"the target {target:g} Hz is not between 0 and half the rate {rate:g} Hz")
    cycles = np.arange(1, (length + 1) // 2)
    allowed = cycles[(cycles % 2 == 1) & (np.gcd(cycles, length) == 1)]
    if allowed.size == 0:
        raise MeasurementError(f"no odd cycle count prime to {length} lies below half the record")
    best = int(allowed[np.argmin(np.abs(allowed - target * length / rate))])
    return best * rate / length, best


def power_spectrum(values, window="none"):
    """One-sided power of each bin in LSB², scaled so that the bins of a tone or of noise sum to its power."""
    if window not in LOBES:
        raise MeasurementError(f"unknown window {window!r}, expected one of {', '.join(LOBES)}")
    count = len(values)
    taper = np.ones(count) if window == "none" else windows.blackmanharris(count, sym=False)
    spectrum = np.abs(np.fft.rfft((values - np.mean(values)) * taper)) ** 2 / (count * np.sum(taper ** 2))
    # Fold the negative frequencies in, except at DC and at the Nyquist bin of an even record
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def largest_spur(spectrum, allowed, lobe):
    """Power and bin of the largest tone among the allowed bins, its main lobe included."""
    masked = np.where(allowed, spectrum, 0.0)
    peak = int(np.argmax(masked))
    return float(masked[max(peak - lobe, 0):peak + lobe + 1].sum()), peak


def figures(signal, noise, spur, signal_bin, spur_bin):
    """Figures in dB from the powers of signal, noise with distortion, and the largest spur."""
    if signal <= 0:
        raise MeasurementError("the record holds no signal")
    if noise <= 0 or spur <= 0:
        raise MeasurementError("the record holds no noise or distortion to measure")
    sndr = 10 * math.log10(signal / noise)
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / spur),
        "enob": (sndr - 1.76) / 6.02,
        "bin": signal_bin,
        "spur_bin": spur_bin,
        "amplitude_lsb": math.sqrt(2 * signal),
        "noise_lsb": math.sqrt(noise),
    }


def three_parameter_fit(values, index, omega):
    """Cosine and sine amplitudes and offset at a fixed frequency in radians per sample."""
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(len(index))])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return coefficients, values - basis @ coefficients


def sine_fit(values, peak):
    """Amplitude, frequency in bins and residual of a four-parameter fit started near the peak bin."""
    count = len(values)
    index = np.arange(count)

    # Start from the best three-parameter fit within a bin of the peak
    # A record that is not coherent can put its peak a bin off, and Gauss-Newton only converges from near
    # the true frequency, so the start is scanned.
    starts = peak + np.linspace(-1, 1, 2 * SCAN_STEPS_PER_BIN + 1)
    starts = starts[(starts > 0) & (starts < count / 2)]
    residuals = [np.sum(three_parameter_fit(values, index, 2 * np.pi * start / count)[1] ** 2) for start in starts]
    omega = 2 * np.pi * starts[int(np.argmin(residuals))] / count
    (cosine, sine, _), _ = three_parameter_fit(values, index, omega)

    # Iterate on the frequency
    for _ in range(FIT_ITERATIONS):
        phase = omega * index
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count),
                                 index * (sine * np.cos(phase) - cosine * np.sin(phase))])
        cosine, sine, _, step = np.linalg.lstsq(basis, values, rcond=None)[0]
        omega += step
        if not 0 < omega < np.pi:
            raise MeasurementError("the four-parameter sine fit left the band between DC and Nyquist")
        if abs(step) * count / (2 * np.pi) < FIT_TOLERANCE_BINS:
            break
    else:
        raise MeasurementError(f"the four-parameter sine fit did not converge in {FIT_ITERATIONS} iterations")

    (cosine, sine, _), residual = three_parameter_fit(values, index, omega)
    return math.hypot(cosine, sine), omega * count / (2 * np.pi), residual


def fit_figures(words, window="none"):
    """Figures by sine fit, with SFDR from the residual's spectrum, in LSB."""
    values = lsb_values(check_record(words, MIN_WORDS))
    spectrum = power_spectrum(values)
    peak = 1 + int(np.argmax(spectrum[1:]))
    if spectrum[peak] <= 0:
        raise MeasurementError("the record holds no signal")
    amplitude, signal_bin, residual = sine_fit(values, peak)

    lobe = LOBES[window]
    leftover = power_spectrum(residual, window)
    spur, spur_bin = largest_spur(leftover, np.arange(len(leftover)) > lobe, lobe)
    return figures(amplitude ** 2 / 2, float(np.mean(residual ** 2)), spur, signal_bin, spur_bin)


def fft_figures(words, window="none"):
    """Figures by FFT, in LSB, with the signal's main lobe against every other bin above DC's lobe."""
    values = lsb_values(check_record(words, MIN_WORDS))
    spectrum = power_spectrum(values, window)
    lobe = LOBES[window]
    bins = np.arange(len(spectrum))
    above_dc = bins > lobe
    peak = int(np.argmax(np.where(above_dc, spectrum, 0.0)))
    signal_bins = above_dc & (np.abs(bins - peak) <= lobe)
    others = above_dc & ~signal_bins
    spur, spur_bin = largest_spur(spectrum, others, lobe)
    return figures(float(spectrum[signal_bins].sum()), float(spectrum[others].sum()), spur, peak, spur_bin)


def sample_rate(times, rate):
    """Sample rate from the evenly spaced sampling times, the given rate, or neither (None)."""
    if times is None:
        return rate
    if len(times) < 2:
        raise MeasurementError("one sampling time gives no sample rate")
    steps = np.diff(times)
    period = float(np.median(steps))
    if np.max(np.abs(steps / period - 1)) > EVEN_SPACING:
        raise MeasurementError("the sampling times are not evenly spaced, so a word may be missing")
    if rate is not None and abs(rate * period - 1) > EVEN_SPACING:
        raise MeasurementError(f"the sampling times give {1 / period:g} Hz against the rate {rate:g} Hz")
    return 1 / period


def write_csv(path, spectrum, count, rate):
    """Spectrum in dBFS against bin and, when the rate is known, frequency."""
    power = 10 * np.log10(np.maximum(spectrum, 1e-30) / FULL_SCALE_POWER)
    header = "bin,power_dbfs" if rate is None else "bin,frequency_hz,power_dbfs"
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for index, value in enumerate(power):
            frequency = "" if rate is None else f"{index * rate / count:.10g},"
            handle.write(f"{index},{frequency}{value:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("words", help="words file, one word and optionally its sampling time a line")
    parser.add_argument("--prefix", default="sndr")
    parser.add_argument("--window", choices=sorted(LOBES), default="none")
    parser.add_argument("--rate", type=float, help="sample rate in Hz when the file has no times")
    parser.add_argument("--csv", help="write the FFT's spectrum here")
    args = parser.parse_args(argv)

    print(f"reading {args.words}", file=sys.stderr)
    words, times = read_words(args.words)
    rate = sample_rate(times, args.rate)
    print(f"{len(words)} words, window {args.window}", file=sys.stderr)

    # Fit first, so that the FFT can refuse a record that is not coherent
    fit = fit_figures(words, args.window)
    offset = abs(fit["bin"] - round(fit["bin"]))
    if args.window == "none" and offset > COHERENCE_BINS:
        raise MeasurementError(f"the signal sits at bin {fit['bin']:.3f}, so the record is not coherent "
                               f"(use --window blackman-harris)")
    fft = fft_figures(words, args.window)
    print(f"signal {fit['amplitude_lsb']:.3f} LSB at bin {fit['bin']:.4f}", file=sys.stderr)
    if rate is not None:
        print(f"signal frequency {fit['bin'] * rate / len(words):.6g} Hz", file=sys.stderr)

    for name, result in (("", fit), ("_fft", fft)):
        print(f"{args.prefix}{name}_db = {result['sndr_db']:.3f}")
        print(f"{args.prefix}{name}_sfdr_db = {result['sfdr_db']:.3f}")
        print(f"{args.prefix}{name}_enob = {result['enob']:.3f}")
        print(f"{args.prefix}{name}_bin = {result['bin']:.4f}")

    if args.csv:
        write_csv(args.csv, power_spectrum(lsb_values(words), args.window), len(words), rate)
        print(f"wrote {args.csv}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    run(main)
