#!/usr/bin/env python3
import argparse
import csv
import io
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")

import numpy as np  # noqa: E402
from matplotlib.figure import Figure  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bitstream import WaveError, crossings, last_fall, need, read_wave  # noqa: E402

SIZE = (6.4, 4.0)  # inches
DPI = 100
BAND_HZ = 20e3
SPECTRUM_RANGE_HZ = (100.0, 2e6)
SPECTRUM_COLUMNS = ("frequency_hz", "power_dbfs")
AMPLITUDE_COLUMNS = ("amplitude_fs", "amplitude_dbfs", "sndr_clamp_db", "gain_clamp",
                     "sndr_noclamp_db", "gain_noclamp")
SPEC_SNDR_POINTS = ((10 ** (-6 / 20), 74.0), (0.8, 65.0))  # input in FS, least SNDR in dB
GAIN_TOLERANCE = 0.1
ZOOM_DBFS = (-3.0, 2.0)
ZOOM_PLACE = (0.27, 0.08, 0.43, 0.42)  # inset in axes fractions
WAKE_TRACES = ("pd", "dv", "bs")  # top to bottom
LANE = 1.6  # lane height in units of VDD
PALETTE = 64  # colors


class PlotError(Exception):
    pass


# READING

def read_table(path, columns, least_rows=2):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except (UnicodeDecodeError, csv.Error):
        raise PlotError(f"cannot read {path}: not a CSV text file")
    if not rows:
        raise PlotError(f"{path}: empty file")
    if tuple(cell.strip() for cell in rows[0]) != columns:
        raise PlotError(f"{path}:1: the header must read {','.join(columns)}")

    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise PlotError(f"{path}:{number}: {len(row)} values for {len(columns)} columns")
        for name, text in zip(columns, row):
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}:{number}: {text!r} is not a number")
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: {name} is {text}")
            table[name].append(value)
    count = len(rows) - 1
    if count < least_rows:
        raise PlotError(f"{path}: {count} data rows, {least_rows} needed")
    return {name: np.array(values) for name, values in table.items()}


def read_digital(path):
    try:
        wave = read_wave(path)
    except UnicodeDecodeError:
        raise PlotError(f"cannot read {path}: not a text file")
    try:
        need(wave, "time", "vdd", *WAKE_TRACES)
        release, valid = wake_interval(wave)
    except WaveError as error:
        raise PlotError(f"{path}: {error}")
    return wave, release, valid


def wake_interval(wave):
    """Last PD fall and the first DV rise after it, the edges of the wake bench's figure."""
    release = last_fall(wave, "pd")
    half = sum(wave["vdd"]) / len(wave["vdd"]) / 2
    valid = [t for t in crossings(wave["time"], wave["dv"], half, "rise") if t > release]
    if not valid:
        raise WaveError("dv never rises after the power-down release")
    return release, valid[0]


# PLOTS

def new_figure():
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    return figure, figure.subplots()


def spectrum_plot(path):
    table = read_table(path, SPECTRUM_COLUMNS)
    frequency, level = table["frequency_hz"], table["power_dbfs"]
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies must rise from 0 Hz")
    low, high = SPECTRUM_RANGE_HZ
    shown = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(shown & (frequency <= BAND_HZ)) < 2:
        raise PlotError(f"{path}: fewer than two bins between {low:g} Hz and the band edge")

    figure, axes = new_figure()
    axes.axvspan(low, BAND_HZ, color="0.9", label="20 kHz band")
    axes.semilogx(frequency[shown], level[shown], color="C0", linewidth=0.6)
    top = max(0.0, 10 * math.ceil(level[shown].max() / 10))
    bottom = 20 * math.floor(np.percentile(level[shown & (frequency <= BAND_HZ)], 5) / 20)
    axes.set_xlim(low, high)
    axes.set_ylim(bottom, top)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(loc="upper right")
    return figure


def amplitude_plot(path):
    table = read_table(path, AMPLITUDE_COLUMNS)
    amplitude = table["amplitude_fs"]
    if np.any(amplitude <= 0):
        raise PlotError(f"{path}: amplitude_fs must be positive")
    if len(np.unique(amplitude)) != len(amplitude):
        raise PlotError(f"{path}: an amplitude is repeated")

    # The sweep rounds both columns to 2 decimals, so they may disagree by up to 0.01 dB.
    if np.any(np.abs(20 * np.log10(amplitude) - table["amplitude_dbfs"]) > 0.011):
        raise PlotError(f"{path}: amplitude_dbfs does not match amplitude_fs")

    order = np.argsort(amplitude)
    table = {name: values[order] for name, values in table.items()}
    figure, axes = new_figure()
    zoom = axes.inset_axes(ZOOM_PLACE)
    for target in (axes, zoom):
        sndr_curves(target, table)
    zoom.set_xlim(*ZOOM_DBFS)
    zoom.tick_params(labelsize=8)

    axes.plot([], [], "o", color="0.4", markerfacecolor="white",
              label=f"signal gain off by more than {100 * GAIN_TOLERANCE:g} %")
    axes.plot([], [], "^", color="black", label="specification minimum")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.legend(loc="upper left", fontsize=8)
    return figure


def sndr_curves(axes, table):
    level = table["amplitude_dbfs"]
    for tag, label, style, size in (("clamp", "with clamp", "o-", 6), ("noclamp", "clamp removed", "s--", 3.5)):
        sndr = table[f"sndr_{tag}_db"]
        lost = np.abs(table[f"gain_{tag}"] - 1) > GAIN_TOLERANCE
        line, = axes.plot(level, sndr, style, markersize=size, linewidth=1, label=label)
        if np.any(lost):
            axes.plot(level[lost], sndr[lost], style[0], markersize=size + 2, markerfacecolor="white",
                      color=line.get_color(), zorder=line.get_zorder() + 1)

    # SPECIFICATION POINTS
    for value, least in SPEC_SNDR_POINTS:
        axes.plot(20 * math.log10(value), least, "^", color="black", markersize=7)
        axes.annotate(f"{least:g} dB", (20 * math.log10(value), least), xytext=(-6, -4),
                      textcoords="offset points", ha="right", va="top", fontsize=8)
    axes.grid(True, linewidth=0.4)


def wake_plot(path):
    wave, release, valid = read_digital(path)
    supply = max(wave["vdd"])
    if supply <= 0:
        raise PlotError(f"{path}: vdd never rises above 0 V")

    time = 1e6 * np.array(wave["time"])
    base = {name: (len(WAKE_TRACES) - 1 - index) * LANE for index, name in enumerate(WAKE_TRACES)}
    figure, axes = new_figure()
    for name in WAKE_TRACES:
        axes.plot(time, base[name] + np.array(wave[name]) / supply, color="C0", linewidth=0.7)
    axes.set_yticks([base[name] + 0.5 for name in WAKE_TRACES], [name.upper() for name in WAKE_TRACES])

    # INTERVAL
    start, stop = 1e6 * release, 1e6 * valid
    middle = base["dv"] + 0.5
    for instant in (start, stop):
        axes.axvline(instant, color="0.5", linestyle=":", linewidth=0.8)
    axes.annotate("", (start, middle), (stop, middle), arrowprops={"arrowstyle": "<->", "color": "C3"})
    axes.annotate(f"{stop - start:.2f} µs", ((start + stop) / 2, middle), xytext=(0, 3),
                  textcoords="offset points", ha="center", va="bottom", color="C3")

    axes.set_xlim(time[0], time[-1])
    axes.set_ylim(-0.3, len(WAKE_TRACES) * LANE - 0.3)
    axes.set_xlabel("Time (µs)")
    axes.tick_params(axis="y", length=0)
    return figure


PLOTS = {"spectrum": spectrum_plot, "amplitude": amplitude_plot, "wake": wake_plot}


# The plot is reduced to a small palette, which cuts the file to about a third with no visible change.
def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    image = Image.open(buffer).convert("RGB").quantize(PALETTE, method=Image.Quantize.FASTOCTREE)
    try:
        image.save(path, format="PNG", optimize=True)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the model and bench runs")
    parser.add_argument("plot", choices=list(PLOTS))
    parser.add_argument("input", help="spectrum or sweep CSV, or the wake bench's wave.txt")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        save(PLOTS[args.plot](args.input), args.output)
    except (PlotError, WaveError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
