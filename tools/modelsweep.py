#!/usr/bin/env python3
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from modelbench import (CLOCKS, FS, M6DBFS, SKIP, BenchError, coefficients, compile_model,  # noqa: E402
                        recorded_figures, run_model)
from bitstream import WaveError  # noqa: E402
from sndr import SndrError, measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Typical coefficients from the model bench at tt (signoff sim, 2026-12-23, extracted integ1). The
# sweeps move a Ts, k Ts, c and the input amplitude about them.
TYPICAL = {
    "a_ts": 0.377, "k_ts": 0.981, "gain1": 5460.0, "gain2": 4030.0, "fu1_hz": 15.6e6,
    "fu2_hz": 13.5e6, "c": 0.45, "u_pos": 1.30, "u_neg": 1.30, "d_pos": 0.95, "d_neg": 0.95,
    "level": 0.9991, "noise_v_rthz": 109e-9, "td_ns": 1.27,
}

# k Ts over a Ts is a ratio of two RC products of the same kit, so the spread moves them together.
K_OVER_A = TYPICAL["k_ts"] / TYPICAL["a_ts"]

# Each point is run with three seeds of the input noise, because one record of 2^15 clocks reads
# the SNDR to about a decibel.
SEEDS = (1, 2, 3)

# Values of c that the corners sweep sets over each corner's coefficients.
CORNER_C = (0.40, 0.45, 0.50)


def point(workdir, name, coefficient, amplitude, clamp=True, seed=1):
    folder = os.path.join(workdir, name)
    os.makedirs(folder, exist_ok=True)
    binary = compile_model(coefficient, ROOT, folder, clamp=clamp, seed=seed)
    stream = run_model(binary, folder, "run", amplitude, 1e3, CLOCKS)
    return measure(stream[SKIP:], FS, 1e3, start=SKIP)


# a Ts over the untuned corners' spread, and over the tuned one (the tune rows' 6 % about 0.377)
UNTUNED_ATS = (0.29, 0.33, 0.38, 0.43, 0.48, 0.53)
TUNED_ATS = (0.354, 0.366, 0.377, 0.388, 0.400)
TS_C_C = (0.3, 0.4, 0.45, 0.5, 0.6)


def sweep_ts_c(workdir, jobs, a_values=UNTUNED_ATS, c_values=TS_C_C):
    tasks = []
    for a_ts in a_values:
        for c in c_values:
            coefficient = dict(TYPICAL, a_ts=a_ts, k_ts=a_ts * K_OVER_A, c=c)
            for label, amplitude in (("m6dbfs", M6DBFS), ("0p8fs", 0.8)):
                for seed in SEEDS:
                    tasks.append((f"a{a_ts:.2f}_c{c:.2f}_{label}_s{seed}", coefficient, amplitude,
                                  True, seed, (a_ts, c, label)))
    rows = run_all(workdir, tasks, jobs)
    table = {}
    for (a_ts, c, label), result in rows:
        table.setdefault((a_ts, c), {}).setdefault(label, []).append(result.sndr_db)
    out = []
    for (a_ts, c), values in sorted(table.items()):
        row = {"a_ts": a_ts, "k_ts": round(a_ts * K_OVER_A, 3), "c": c}
        for label in ("m6dbfs", "0p8fs"):
            row[f"sndr_{label}_mean_db"] = round(float(np.mean(values[label])), 2)
            row[f"sndr_{label}_least_db"] = round(min(values[label]), 2)
        out.append(row)
    return out


def sweep_amplitude(workdir, jobs):
    levels_db = (-40, -30, -20, -12, -6, -3, -2, -1)
    amplitudes = [10 ** (level / 20) for level in levels_db] + [0.95, 1.0, 1.05, 1.1, 1.15, 1.2]
    tasks = []
    for amplitude in amplitudes:
        for clamp in (True, False):
            tag = "clamp" if clamp else "noclamp"
            tasks.append((f"amp{amplitude:.4f}_{tag}", TYPICAL, amplitude, clamp, 1, (amplitude, clamp)))
    rows = run_all(workdir, tasks, jobs)
    table = {}
    for (amplitude, clamp), result in rows:
        table.setdefault(amplitude, {})[clamp] = result
    out = []
    for amplitude, results in sorted(table.items()):
        row = {"amplitude_fs": round(amplitude, 4), "amplitude_dbfs": round(20 * np.log10(amplitude), 2)}
        for clamp, tag in ((True, "clamp"), (False, "noclamp")):
            result = results[clamp]
            # A loop that has lost its sliding mode no longer tracks the input: its SNDR is printed
            # as it reads, and the signal it passes is printed beside it.
            row[f"sndr_{tag}_db"] = round(result.sndr_db, 2)
            row[f"gain_{tag}"] = round(result.amplitude / amplitude, 4)
        out.append(row)
    return out


def sweep_corners(workdir, jobs, runs, scale=1.0, c_values=CORNER_C):
    """Each corner's own coefficients from a finished model run, with c moved and eight noise seeds.

    scale multiplies a Ts and k Ts together, as a tuning aimed at another a Ts would.
    """
    corners = ("tt", "ss_cold", "ss_hot", "ff_hot")
    seeds = range(1, 9)
    tasks = []
    for corner in corners:
        measured = coefficients(recorded_figures(os.path.join(runs, corner)))
        measured = dict(measured, a_ts=scale * measured["a_ts"], k_ts=scale * measured["k_ts"])
        for c in c_values:
            for label, amplitude in (("m6dbfs", M6DBFS), ("0p8fs", 0.8)):
                for seed in seeds:
                    tasks.append((f"{corner}_c{c:.2f}_{label}_s{seed}", dict(measured, c=c), amplitude,
                                  True, seed, (corner, c, label)))
    rows = run_all(workdir, tasks, jobs)
    table = {}
    for key, result in rows:
        table.setdefault(key, []).append(result.sndr_db)
    out = []
    for corner in corners:
        for c in c_values:
            row = {"corner": corner, "scale": scale, "c": c}
            for label in ("m6dbfs", "0p8fs"):
                values = table[(corner, c, label)]
                row[f"sndr_{label}_mean_db"] = round(float(np.mean(values)), 2)
                row[f"sndr_{label}_least_db"] = round(min(values), 2)
                row[f"sndr_{label}_most_db"] = round(max(values), 2)
            out.append(row)
    return out


def run_all(workdir, tasks, jobs):
    def one(task):
        name, coefficient, amplitude, clamp, seed, key = task
        return key, point(workdir, name, coefficient, amplitude, clamp=clamp, seed=seed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, tasks))


def write(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps of the Siclide model")
    parser.add_argument("sweep", choices=("ts_c", "amplitude", "corners"))
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--runs", help="the corners' folders of a model run, for the corners sweep")
    parser.add_argument("--scale", type=float, default=1.0, help="corners: factor on a Ts and k Ts")
    parser.add_argument("--c", type=float, nargs="+", help="corners, ts_c: values of c")
    parser.add_argument("--tuned", action="store_true", help="ts_c: a Ts over the tuned spread")
    args = parser.parse_args(argv)
    workdir = os.path.abspath(os.path.join(args.work, args.sweep))
    os.makedirs(workdir, exist_ok=True)
    try:
        if args.sweep == "ts_c":
            rows = sweep_ts_c(workdir, args.jobs, TUNED_ATS if args.tuned else UNTUNED_ATS,
                              tuple(args.c) if args.c else TS_C_C)
        elif args.sweep == "amplitude":
            rows = sweep_amplitude(workdir, args.jobs)
        elif not args.runs:
            raise BenchError("the corners sweep needs --runs")
        else:
            rows = sweep_corners(workdir, args.jobs, args.runs, args.scale,
                                 tuple(args.c) if args.c else CORNER_C)
    except (BenchError, SndrError, WaveError) as error:
        print(f"modelsweep: {error}", file=sys.stderr)
        return 1
    write(rows, args.out)
    for row in rows:
        print(", ".join(f"{key} {value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
