#!/usr/bin/env python3
import argparse
import math
import re
import sys
from collections import namedtuple

import numpy as np

FULL_SCALE_POWER = 0.5  # a sine of amplitude 1 FS
MIN_SAMPLES = 2 ** 14
AMPLITUDE_TOLERANCE = 0.1

# A 4-term Blackman-Harris window leaves a leakage floor near 90 dBc for a non-coherent tone in
# 2^15 samples, which would bias an 85 dB reading by a dB or more, so the 7-term window is used.
BLACKMAN_HARRIS_7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
                     0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE_BINS = len(BLACKMAN_HARRIS_7)

# BIN RULES
# With df = fs / N, after the fitted offset is removed:
# - signal: every bin within 7 bins of fin / df, the main lobe of the window
# - DC: the bins 0 to 6 that are not signal bins
# - noise and distortion: all remaining bins up to the band edge, summed and scaled by
#   (band / df) / (number of these bins), so the excluded bins count at the mean density
# A bin holds the power it contains, so the bins of a tone sum to its power.

Measure = namedtuple("Measure", "sndr_db amplitude frequency power")


class SndrError(Exception):
    pass


# READING

def read_bits(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SndrError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SndrError(f"cannot read {path}: not a text file")
    if not lines:
        raise SndrError(f"{path}: no bits")
    levels = {"0": -1.0, "1": 1.0}
    bits = np.empty(len(lines))
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text not in levels:
            raise SndrError(f"{path}:{number}: '{text}' is not 0 or 1")
        bits[number - 1] = levels[text]
    return bits


# MEASUREMENT

def blackman_harris(count):
    """Periodic 7-term Blackman-Harris window, so that DC falls on exact zeros beyond bin 6."""
    angle = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * angle)
               for term, weight in enumerate(BLACKMAN_HARRIS_7))


def fit_tone(samples, weights, phase):
    """Weighted least-squares sine, cosine and offset at the given phase."""
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    root = np.sqrt(weights)[:, None]
    return np.linalg.lstsq(basis * root, samples * root[:, 0], rcond=None)[0]


def measure(bits, fs, fin, band=20e3, start=0):
    """SNDR in dB, signed in-phase amplitude in FS and the one-sided spectrum of a sine record.

    start is the clock number of the first sample, so that the phase of the input sine is counted
    from clock 0. power holds FS^2 per bin (a full-scale sine sums to 0.5).
    """
    samples = np.asarray(bits, dtype=float)
    count = len(samples)
    if not all(math.isfinite(value) and value > 0 for value in (fs, fin, band)):
        raise SndrError("fs, fin and band must be positive numbers")
    if band > fs / 2:
        raise SndrError(f"the band of {band:g} Hz lies above fs / 2")
    if count < 2 or not np.all(np.isfinite(samples)):
        raise SndrError(f"{count} samples, not all finite or too few")
    spacing = fs / count
    if fin / spacing + LOBE_BINS > band / spacing:
        raise SndrError(f"the signal lobe around {fin:g} Hz does not fit in the {band:g} Hz band")

    # IN-PHASE AMPLITUDE
    weights = blackman_harris(count)
    phase = 2 * np.pi * fin * (start + np.arange(count)) / fs
    sine, _, offset = fit_tone(samples, weights, phase)

    # SPECTRUM
    # The offset is removed first because the DC lobe overlaps the signal lobe at 1 kHz in 2^15 samples.
    spectrum = np.fft.rfft((samples - offset) * weights)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(weights ** 2))
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    bins = np.arange(len(power))
    frequency = bins * spacing

    # BINS
    signal = np.abs(bins - fin / spacing) <= LOBE_BINS
    noise = (frequency <= band) & ~signal & (bins >= LOBE_BINS)
    if not np.any(noise):
        raise SndrError("no noise bins are left in the band")

    noise_power = np.sum(power[noise]) * (band / spacing) / np.count_nonzero(noise)
    with np.errstate(divide="ignore", invalid="ignore"):
        sndr_db = 10 * np.log10(np.sum(power[signal]) / noise_power)
    return Measure(float(sndr_db), float(sine), frequency, power)


def verdict(result, amplitude):
    """Raise on a result that must not be reported."""
    if not (math.isfinite(result.sndr_db) and math.isfinite(result.amplitude)):
        raise SndrError(f"the result is not finite (SNDR {result.sndr_db}, amplitude {result.amplitude})")
    if result.amplitude * amplitude <= 0:
        raise SndrError(f"the amplitude reads {result.amplitude:.4g} FS against {amplitude:g} FS, "
                        "so the stream is inverted or shifted")
    if abs(result.amplitude - amplitude) > AMPLITUDE_TOLERANCE * abs(amplitude):
        raise SndrError(f"the amplitude reads {result.amplitude:.4g} FS, more than "
                        f"{100 * AMPLITUDE_TOLERANCE:g} % from {amplitude:g} FS")


def write_spectrum(path, result):
    # Empty bins are written at -300 dBFS to keep every row numeric.
    level = 10 * np.log10(np.maximum(result.power / FULL_SCALE_POWER, 1e-30))
    try:
        with open(path, "w") as handle:
            handle.write("frequency_hz,power_dbfs\n")
            for frequency, dbfs in zip(result.frequency, level):
                handle.write(f"{frequency:.6f},{dbfs:.3f}\n")
    except OSError as error:
        raise SndrError(f"cannot write {path}: {error.strerror}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a bit stream with a sine input")
    parser.add_argument("file", help="one bit a line, 1 for y = +1 and 0 for y = -1")
    parser.add_argument("--fin", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="input amplitude in FS, signed, against sin(2 pi fin t) from line 0")
    parser.add_argument("--fs", type=float, default=4e6, help="clock frequency in Hz")
    parser.add_argument("--band", type=float, default=20e3, help="signal band in Hz")
    parser.add_argument("--skip", type=int, default=0, help="settling clocks at the start of the file")
    parser.add_argument("--name", default="sndr_db", help="name of the printed figure")
    parser.add_argument("--spectrum", help="CSV file of frequency_hz,power_dbfs rows")
    args = parser.parse_args(argv)
    if args.skip < 0:
        parser.error("--skip must not be negative")
    if not math.isfinite(args.amplitude) or args.amplitude == 0:
        parser.error("--amplitude must be a non-zero number")
    if not re.fullmatch(r"\w+", args.name):
        parser.error("--name must be a single word")

    try:
        bits = read_bits(args.file)
        kept = len(bits) - args.skip
        if kept < MIN_SAMPLES:
            raise SndrError(f"{args.file}: {max(kept, 0)} samples after skipping {args.skip}, "
                            f"{MIN_SAMPLES} needed")
        result = measure(bits[args.skip:], args.fs, args.fin, args.band, start=args.skip)
        verdict(result, args.amplitude)
        if args.spectrum:
            write_spectrum(args.spectrum, result)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {result.sndr_db:.6g}")
    print(f"{args.name}_amplitude = {result.amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
