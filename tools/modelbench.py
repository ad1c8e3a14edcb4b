#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sndr import SndrError, measure, verdict  # noqa: E402
from swing import rms_swing  # noqa: E402
from bitstream import WaveError, crossings, read_wave, need  # noqa: E402

CELLS = ("integ1", "integ2", "clamp", "comp", "dac", "bias", "tune")
TS = 250e-9
FS = 1 / TS
X1_UNIT = 0.5        # V differential a unit of x1
E_UNIT = 0.09        # V differential a unit of e
R1_NOMINAL = 100e3   # integ1's DAC resistor, for the DAC level
NOISE_BAND = (20.0, 20e3)
STEPS = 32
SKIP = 2048
CLOCKS = 2 ** 15 + SKIP
M6DBFS = 10 ** (-6 / 20)
SEEDS = (1, 2, 3, 4)

# The tuning targets: the first integrator's a Ts at tt before tuning, the second's k Ts by design,
# and the codes of the law.
ATS_TARGET = 0.377
KTS_TARGET = 1.0
CODE_TT = 6          # the code that centres tt, at which the untuned a Ts is printed
CODES = range(16)

# Frequencies of the AC decks: the integration rate is read at RATE_HZ, the OTA's lag at LAG_HZ.
RATE_HZ = 1e4
LAG_HZ = 2e6

BLOCK_DECKS = {
    "integ1_ac": "benches/model/integ1_ac.sp",
    "integ2_ac": "benches/model/integ2_ac.sp",
    "comp_c": "benches/model/comp_c.sp",
    "clamp": "benches/clamp.sp",
    "noise": "benches/noise.sp",
    "dac": "benches/dac.sp",
    "dac_edge": "benches/model/dac_edge.sp",
}

# The dac_edge deck's record, and the windows of its edges: edges from EDGE_START on, lines fitted to
# x1 over FIT_BEFORE and FIT_AFTER about each falling edge of CLK, the DAC's crossing sought within
# CROSS_WITHIN after it.
EDGE_WAVE = "dac_edge.txt"
EDGE_START = 3.5e-6
FIT_BEFORE = (-180e-9, -5e-9)
FIT_AFTER = (70e-9, 230e-9)
CROSS_WITHIN = 40e-9
MIN_EDGES = 4
STRAIGHT = 0.02  # largest RMS departure of x1 from its fitted line, over the line's rise in the window

CLOCK_TOLERANCE = 1e-3  # largest departure of CLK's period from the model's, as a share of it

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CODE_PARAM = re.compile(r"^\s*\.param\s+code\s*=\s*\d+\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECKS

def compose(text, header, netlist, root, code=None):
    """A bench deck with the corner's header and cells in place of the project's own cell files.

    The project's own included files are written inline, so that $ROOT is filled in everywhere.
    With a code, every '.param code = N' line is set to it.
    """
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    head = [lines[0], ".option num_threads=1", f".include {header}", f".include {netlist}"]
    body = inline(lines[1:], root, set())
    if code is not None:
        if code not in CODES:
            raise BenchError(f"tuning code {code} is outside 0 to 15")
        body = [f".param code = {code}" if CODE_PARAM.match(line) else line for line in body]
    return "\n".join(head + body) + "\n"


def inline(lines, root, seen):
    cells = tuple(f"spice/{cell}.spice" for cell in CELLS)
    body = []
    for line in (line.replace("$ROOT", root) for line in lines):
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        path = match.group(1).strip("\"'")
        if path in cells:
            continue
        full = path if os.path.isabs(path) else os.path.join(root, path)
        if not os.path.abspath(full).startswith(os.path.abspath(root) + os.sep):
            body.append(f".include {full}")
            continue
        if full in seen:
            raise BenchError(f"{path} includes itself")
        try:
            with open(full) as handle:
                included = handle.read().splitlines()
        except OSError as error:
            raise BenchError(f"cannot read {path}: {error.strerror}")
        body.append(f"* {path}")
        body += inline(included, root, seen | {full})
    return body


def parse_figures(text):
    """Every 'name = number' line, as lists of values in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = float("nan")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def one(figures, name, deck):
    values = figures.get(name)
    if not values:
        raise BenchError(f"{deck}: no '{name} = ...' line")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{deck}: {name} is not finite")
    return sum(values) / len(values)


def run_deck(name, path, env, workdir, code=None):
    root = env["root"]
    try:
        with open(os.path.join(root, path)) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    deck = os.path.join(workdir, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(compose(text, env["header"], env["netlist"], root, code))
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "unable to open" in line.lower()]
    if errors:
        raise BenchError(f"{name}: {errors[0]}")
    return parse_figures(result.stdout)


# COEFFICIENTS

def integrator(figures, unit, deck):
    """Rate in units per second per FS, OTA gain and closed-loop lag from an AC deck."""
    gain = one(figures, "ota_gain", deck)
    rate_h = complex(one(figures, "h_re_10k", deck), one(figures, "h_im_10k", deck))
    lag_h = complex(one(figures, "h_re_2meg", deck), one(figures, "h_im_2meg", deck))
    if rate_h.imag >= 0 or abs(rate_h.imag) < 10 * abs(rate_h.real):
        raise BenchError(f"{deck}: the transfer at 10 kHz is not a non-inverting integrator ({rate_h:.4g})")
    if gain < 10:
        raise BenchError(f"{deck}: OTA gain of {gain:.4g}")

    # An integrator g / (j w) in volts over FS, with its unit of unit volts.
    omega = 2 * math.pi * RATE_HZ
    rate = omega / abs((1 / rate_h).imag) / unit

    # The lag is the phase that the response at LAG_HZ loses against an ideal integrator's -90 deg.
    lag = -cmath.phase(1j * lag_h)
    if not 0.005 < lag < 1.4:
        raise BenchError(f"{deck}: excess phase of {math.degrees(lag):.3g} deg at {LAG_HZ:g} Hz")
    bandwidth = LAG_HZ / math.tan(lag)
    return rate, gain, bandwidth


def coefficients(figures):
    a_rate, gain1, fu1 = integrator(figures["integ1_ac"], X1_UNIT, "integ1_ac")
    k_rate, gain2, fu2 = integrator(figures["integ2_ac"], E_UNIT, "integ2_ac")
    c = one(figures["comp_c"], "c", "comp_c")
    clamp = figures["clamp"]
    noise_uv = one(figures["noise"], "in_uvrms", "noise")
    if one(figures["noise"], "op_fail", "noise") != 0:
        raise BenchError("noise: the operating point failed")
    ron = float(np.max(figures["dac"].get("ron_ohm") or [float("nan")]))
    if not 0 < ron < 10e3:
        raise BenchError(f"dac: switch resistance {ron}")
    coefficient = {
        "a_ts": a_rate * TS,
        "k_ts": k_rate * TS,
        "gain1": gain1,
        "gain2": gain2,
        "fu1_hz": fu1,
        "fu2_hz": fu2,
        "c": c,
        "u_pos": one(clamp, "u_pos", "clamp"),
        "u_neg": one(clamp, "u_neg", "clamp"),
        "d_pos": one(clamp, "d_pos", "clamp"),
        "d_neg": one(clamp, "d_neg", "clamp"),
        "level": R1_NOMINAL / (R1_NOMINAL + ron),
        "noise_v_rthz": noise_uv * 1e-6 / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0]),
        "td_ns": one(figures["dac_edge"], "dac_delay_ns", "dac_edge"),
    }
    for name, value in coefficient.items():
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"coefficient {name} = {value}")
    return coefficient


def block_figures(env, workdir, code):
    figures = {name: run_deck(name, path, env, workdir, code) for name, path in BLOCK_DECKS.items()}
    return with_edges(figures, workdir)


# TUNING

def search_code(env, workdir):
    """The code that the tune cell and the sequencer choose at this corner after a release."""
    figures = run_deck("tune_search", "benches/tune_search.sp", env, workdir)
    if "code" not in figures:
        raise BenchError("tune_search: RST did not fall, so the search did not end")
    return code_of(one(figures, "code", "tune_search"))


def code_of(value):
    code = int(round(value))
    if abs(value - code) > 1e-6 or code not in CODES:
        raise BenchError(f"tuning code {value} is not a whole number from 0 to 15")
    return code


def ats_at(env, workdir, code):
    figures = run_deck(f"integ1_ac_{code}", BLOCK_DECKS["integ1_ac"], env, workdir, code)
    return integrator(figures, X1_UNIT, f"integ1_ac at code {code}")[0] * TS


def nearest_code(ats, start):
    """The code whose a Ts lies nearest the target, found by walking from start.

    ats(code) gives a Ts at a code; a Ts falls as the code rises. The walk stops when both
    neighbours of the best code lie farther from the target, or at either end of the law.
    """
    known = {}

    def error(code):
        if code not in known:
            known[code] = ats(code)
        return abs(known[code] - ATS_TARGET)

    best = start
    while True:
        neighbours = [code for code in (best - 1, best + 1) if code in CODES]
        better = [code for code in neighbours if error(code) < error(best)]
        if not better:
            return best, known
        best = min(better, key=error)


def recorded_figures(workdir):
    """The block figures of a finished model or agree run, read back from its deck logs."""
    figures = {}
    for name in BLOCK_DECKS:
        try:
            with open(os.path.join(workdir, f"{name}.log")) as handle:
                figures[name] = parse_figures(handle.read())
        except OSError as error:
            raise BenchError(f"cannot read {name}.log in {workdir}: {error.strerror}")
    return with_edges(figures, workdir)


def with_edges(figures, workdir):
    wave = read_wave(os.path.join(workdir, EDGE_WAVE))
    need(wave, "clk", "d1", "x1")
    dac, kink = edge_delays(wave["time"], wave["clk"], wave["d1"], wave["x1"])
    figures["dac_edge"].update({"dac_delay_ns": [1e9 * dac], "x1_kink_ns": [1e9 * kink]})
    return figures


# EDGE DELAYS

def edge_delays(time, clk, d1, x1, start=EDGE_START):
    """Mean delays from CLK's falling edges to the DAC's zero crossing and to the kink in x1.

    The deck makes every bit differ from the last, so x1 turns at every falling edge. The kink is
    where the lines fitted to x1 before and after the edge meet: the DAC's edge plus the lag of
    integ1 in place, as a ramp sees it.
    """
    time, clk, d1, x1 = (np.asarray(vector, dtype=float) for vector in (time, clk, d1, x1))
    half = (np.max(clk) + np.min(clk)) / 2
    if np.max(clk) - np.min(clk) < 0.5:
        raise BenchError("dac_edge: CLK does not switch")
    edges = [edge for edge in crossings(time, clk, half, "fall")
             if edge >= start and edge + FIT_AFTER[1] <= time[-1]]
    if len(edges) < MIN_EDGES:
        raise BenchError(f"dac_edge: {len(edges)} falling edges after {start * 1e6:g} us, {MIN_EDGES} needed")
    dac, kink = [], []
    for edge in edges:
        before = line_fit(time, x1, edge + FIT_BEFORE[0], edge + FIT_BEFORE[1], edge)
        after = line_fit(time, x1, edge + FIT_AFTER[0], edge + FIT_AFTER[1], edge)
        if before[0] * after[0] >= 0:
            raise BenchError(f"dac_edge: x1 does not turn at the edge at {edge * 1e6:.4g} us")
        kink.append((after[1] - before[1]) / (before[0] - after[0]))
        window = (time > edge) & (time <= edge + CROSS_WITHIN)
        found = crossings(time[window], d1[window], 0.0, "rise" if after[0] < 0 else "fall")
        if not found:
            raise BenchError(f"dac_edge: the DAC does not cross zero within {CROSS_WITHIN * 1e9:g} ns "
                             f"of the edge at {edge * 1e6:.4g} us, or crosses the wrong way")
        dac.append(found[0] - edge)
    return float(np.mean(dac)), float(np.mean(kink))


def line_fit(time, value, begin, end, origin):
    """Slope and intercept at origin of the line fitted to value over begin to end."""
    grid = np.arange(begin, end, 0.5e-9)
    if grid.size < 10 or begin < time[0]:
        raise BenchError(f"dac_edge: no record from {begin * 1e6:.4g} to {end * 1e6:.4g} us")
    samples = np.interp(grid, time, value)
    slope, intercept = np.polyfit(grid - origin, samples, 1)
    residual = samples - (slope * (grid - origin) + intercept)
    if np.sqrt(np.mean(residual ** 2)) > STRAIGHT * abs(slope) * (end - begin):
        raise BenchError(f"dac_edge: x1 does not run straight from {begin * 1e6:.4g} to {end * 1e6:.4g} us, "
                         "so it does not turn at the falling edge alone")
    return slope, intercept


# MODEL

PARAMETERS = {
    "A_TS": "a_ts", "K_TS": "k_ts", "GAIN1": "gain1", "GAIN2": "gain2", "FU1_HZ": "fu1_hz",
    "FU2_HZ": "fu2_hz", "C": "c", "U_POS": "u_pos", "U_NEG": "u_neg", "D_POS": "d_pos",
    "D_NEG": "d_neg", "LEVEL": "level", "NOISE_V_RTHZ": "noise_v_rthz", "TD_NS": "td_ns",
}


def compile_model(coefficient, root, workdir, name="model", clamp=True, seed=1):
    if not all(math.isfinite(coefficient[key]) for key in PARAMETERS.values()):
        raise BenchError("a model coefficient is not finite")
    binary = os.path.join(workdir, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-o", binary, "-s", "siclide_tb"]
    for parameter, key in PARAMETERS.items():
        command += ["-P", f"siclide_tb.{parameter}={coefficient[key]:.9g}"]
    command += ["-P", f"siclide_tb.STEPS={STEPS}", "-P", f"siclide_tb.SEED={seed}"]
    command += ["-P", f"siclide_tb.CLAMP={1 if clamp else 0}"]
    command += [os.path.join(root, "model/siclide.sv"), os.path.join(root, "model/siclide_tb.sv")]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:300]}")
    return binary


def run_model(binary, workdir, stem, amplitude, freq, clocks, wave=False, timing=None):
    """A sine run of the model; timing gives clk_rise, rst and rst1 in seconds, as in siclide_tb."""
    bits = os.path.join(workdir, f"{stem}.bits")
    command = ["vvp", "-n", binary, f"+amplitude={amplitude:.9g}", f"+freq={freq:.9g}",
               f"+clocks={clocks}", f"+bits={bits}"]
    if wave:
        command += [f"+wave={os.path.join(workdir, stem + '.wave')}", "+wave_step_ns=5"]
    for name, instant in (timing or {}).items():
        if name not in ("clk_rise", "rst", "rst1") or not 0 <= instant < clocks * TS:
            raise BenchError(f"{stem}: {name} at {instant:.4g} s is not a time within the run")
        command.append(f"+{name}_ns={1e9 * instant:.6f}")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"the model run {stem} did not finish: {result.stderr.strip()[:300]}")
    with open(bits) as handle:
        stream = [line.strip() for line in handle]
    if len(stream) != clocks or any(bit not in ("0", "1") for bit in stream):
        raise BenchError(f"{stem}: {len(stream)} bits of {clocks}, or a bit that is not 0 or 1")
    return np.array([1.0 if bit == "1" else -1.0 for bit in stream])


def sndr_of(stream, amplitude, freq):
    result = measure(stream[SKIP:], FS, freq, start=SKIP)
    verdict(result, amplitude)
    return result


# BENCHES

def bench_tune(env, workdir):
    code = search_code(env, workdir)
    nearest, known = nearest_code(lambda c: ats_at(env, workdir, c), code)
    ats = known[code]
    untuned = known[CODE_TT] if CODE_TT in known else ats_at(env, workdir, CODE_TT)
    second = run_deck("integ2_ac", BLOCK_DECKS["integ2_ac"], env, workdir, code)
    kts = integrator(second, E_UNIT, "integ2_ac")[0] * TS
    return {
        "code": code,
        "code_nearest": nearest,
        "code_offset": code - nearest,
        "a_ts": ats,
        "a_ts_err_pct": 100 * (ats / ATS_TARGET - 1),
        "k_ts": kts,
        "k_ts_err_pct": 100 * (kts / KTS_TARGET - 1),
        "a_ts_untuned": untuned,
    }


def bench_deck(env, workdir, deck):
    """A plain block deck run at the code that this corner's search chooses, printing its figures."""
    code = search_code(env, workdir)
    name = os.path.splitext(os.path.basename(deck))[0]
    figures = run_deck(name, deck, env, workdir, code)
    if not figures:
        raise BenchError(f"{deck}: no figures printed")
    return {"code": [code], **figures}


def bench_model(env, workdir):
    code = search_code(env, workdir)
    blocks = block_figures(env, workdir, code)
    coefficient = coefficients(blocks)
    figures = dict(coefficient, code=code, x1_kink_ns=one(blocks["dac_edge"], "x1_kink_ns", "dac_edge"))

    # The SNDR rows take the lowest of the seeds, and the mean is printed beside it.
    results = {"sndr_m6dbfs": [], "sndr_0p8fs": []}
    for seed in SEEDS:
        binary = compile_model(coefficient, env["root"], workdir, name=f"model_{seed}", seed=seed)
        for name, amplitude in (("sndr_m6dbfs", M6DBFS), ("sndr_0p8fs", 0.8)):
            stream = run_model(binary, workdir, f"{name}_db_{seed}", amplitude, 1e3, CLOCKS)
            results[name].append(sndr_of(stream, amplitude, 1e3).sndr_db)
    for name, values in results.items():
        figures[f"{name}_db"] = min(values)
        figures[f"{name}_mean_db"] = sum(values) / len(values)
    return figures


def bench_agree(env, workdir, settle=25e-6):
    # TRANSISTORS
    # The whole circuit tunes itself; the model's blocks then run at the code that it chose.
    figures = run_deck("agree", "benches/agree.sp", env, workdir)
    if "code" not in figures:
        raise BenchError("agree: no tuning code was recorded")
    code = code_of(one(figures, "code", "agree"))
    amplitude = one(figures, "vin", "agree")
    freq = one(figures, "fsig", "agree")
    wave = read_wave(os.path.join(workdir, "agree.txt"))
    need(wave, "clk", "dv", "rst", "rst1", "x1p", "x1n")
    valid = data_valid(wave["time"], wave["dv"])
    if valid is None or valid > settle:
        raise BenchError(f"agree: DV did not rise before {settle * 1e6:g} us, so the sequencer did not run")
    timing = dict(clk_rise=clock_rise(wave["time"], wave["clk"]), **releases(wave))
    transistor = rms_swing(wave["time"], wave["x1p"], wave["x1n"], freq, settle)
    blocks = block_figures(env, workdir, code)
    coefficient = coefficients(blocks)

    # MODEL
    # The same sine from t = 0, recorded to the end of the transistors' run, with the clock rising
    # with CLK and each integrator released when its reset falls. The transistors make no noise in a
    # transient, so the model runs without its input noise, which would move the bit pattern and with
    # it the swing by several percent.
    clocks = int(math.ceil(wave["time"][-1] / TS)) + 1
    binary = compile_model(dict(coefficient, noise_v_rthz=0.0), env["root"], workdir)
    run_model(binary, workdir, "agree_model", amplitude, freq, clocks, wave=True, timing=timing)
    model_wave = read_wave(os.path.join(workdir, "agree_model.wave"))
    need(model_wave, "x1d")
    zero = [0.0] * len(model_wave["time"])
    model = rms_swing(model_wave["time"], model_wave["x1d"], zero, freq, settle)

    figures = dict(coefficient, code=code, x1_kink_ns=one(blocks["dac_edge"], "x1_kink_ns", "dac_edge"))
    figures["x1_rms_mv"] = 1e3 * transistor
    figures["x1_rms_model_mv"] = 1e3 * model
    figures["swing_err_pct"] = 100 * abs(model - transistor) / transistor
    return figures


def data_valid(time, dv):
    """First time at which DV crosses half of its swing upwards, or None."""
    level = (max(dv) + min(dv)) / 2
    if max(dv) - min(dv) < 0.5:
        return None
    for index in range(1, len(time)):
        if dv[index - 1] < level <= dv[index]:
            return time[index]
    return None


def clock_rise(time, clk):
    """Time of CLK's first rise through half its swing, which lies within the first clock period."""
    if max(clk) - min(clk) < 0.5:
        raise BenchError("agree: CLK does not switch")
    edges = crossings(time, clk, (max(clk) + min(clk)) / 2, "rise")
    if len(edges) < 2 or edges[0] >= TS:
        raise BenchError(f"agree: CLK does not rise within its first {TS * 1e9:g} ns")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(period / TS - 1) > CLOCK_TOLERANCE:
        raise BenchError(f"agree: CLK's period is {period * 1e9:.4g} ns, the model's {TS * 1e9:g} ns")
    return edges[0]


def release(time, reset):
    """Time at which a reset falls through half its swing for the last time, or None if it never
    falls or ends high."""
    if max(reset) - min(reset) < 0.5:
        return None
    level = (max(reset) + min(reset)) / 2
    edges = crossings(time, reset, level, "fall")
    if not edges or reset[-1] >= level:
        return None
    return edges[-1]


def releases(wave):
    """Release times of the second integrator (RST) and the first (RST1)."""
    need(wave, "rst", "rst1")
    times = {}
    for name in ("rst", "rst1"):
        times[name] = release(wave["time"], wave[name])
        if times[name] is None:
            raise BenchError(f"agree: {name.upper()} does not fall and stay low, so the model cannot be "
                             "released with the transistors")
    return times


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "root": os.getcwd(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model and agreement benches of the Siclide modulator")
    parser.add_argument("bench", choices=("model", "agree", "tune", "deck"))
    parser.add_argument("deck", nargs="?", help="deck: the block deck to run at the chosen code")
    args = parser.parse_args(argv)
    if (args.bench == "deck") != (args.deck is not None):
        parser.error("a deck is named with the deck bench, and only there")
    try:
        env = environment()
        workdir = os.environ["SIGNOFF_DIR"]
        if args.bench == "deck":
            figures = bench_deck(env, workdir, args.deck)
        else:
            bench = {"model": bench_model, "agree": bench_agree, "tune": bench_tune}[args.bench]
            figures = bench(env, workdir)
    except (BenchError, SndrError, WaveError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
