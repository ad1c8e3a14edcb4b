#!/usr/bin/env python3
import argparse
import math
import os
import sys

SETTLE_CYCLES = 50
MEAN_CYCLES = 200

# Validity after data-valid: the first cycles are judged against the band that the following ones keep.
# Steady transistor streams, started anywhere from 40 cycles after reset, left that band by up to 0.88
# units and X2 its range by up to 23 % of the range, so the tolerances sit just above those.
WAKE_FIRST = 16
WAKE_FOLLOW = 100
LEAD_TOLERANCE = 1.0    # DAC units of charge, half the shift of one wrong bit
STATE_TOLERANCE = 0.25  # of the range that the state keeps over the following cycles


class WaveError(Exception):
    pass


# READING

def read_wave(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise WaveError(f"{path}: no data rows")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: the first line must name the vectors, starting with time")
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} values for {len(names)} vectors")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                raise WaveError(f"{path}:{number}: '{text}' is not a number")
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {name} is {text}")
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise WaveError("missing vectors: " + ", ".join(missing))


# WAVEFORM MEASURES

def crossings(time, value, level, edge):
    """Times at which value crosses level on a rising or falling edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if edge == "rise" and before < level <= after or edge == "fall" and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveError(f"no data at {instant:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[high]
    share = (instant - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def time_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoidal rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    points = [(start, value_at(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, value_at(time, value, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def closest_to_rail(time, supply, nodes, start, stop):
    """Least distance in volts of any node to either rail (0 V or the supply) in [start, stop]."""
    if not nodes:
        raise WaveError("no node to judge")
    worst = math.inf
    for node in nodes:
        for t, v, rail in zip(time, node, supply):
            if start <= t <= stop:
                worst = min(worst, v, rail - v)
    if worst == math.inf:
        raise WaveError("no sample in the headroom window")
    return worst


# BIT STREAM

def sinc2_weights(count):
    """Triangular (sinc2) weights over count samples."""
    if count < 2:
        raise ValueError("a sinc2 window needs two samples or more")
    return [min(index + 1, count - index) for index in range(count)]


def sinc2_mean(bits):
    weights = sinc2_weights(len(bits))
    return sum(w * b for w, b in zip(weights, bits)) / sum(weights)


def bits_at(wave, instants):
    """Bit stream as +1/-1, sampled at the given instants against half the supply."""
    bits = []
    for instant in instants:
        level = value_at(wave["time"], wave["bs"], instant)
        half = value_at(wave["time"], wave["vdd"], instant) / 2
        bits.append(1 if level > half else -1)
    return bits


def clock_edges_after(wave, start):
    """CLK rising edges after start; BS is stable there, half a period from its own update."""
    half = sum(wave["vdd"]) / len(wave["vdd"]) / 2
    return [t for t in crossings(wave["time"], wave["clk"], half, "rise") if t > start]


def last_fall(wave, name):
    half = sum(wave["vdd"]) / len(wave["vdd"]) / 2
    falls = crossings(wave["time"], wave[name], half, "fall")
    if not falls:
        raise WaveError(f"{name} never falls")
    return falls[-1]


def error_pct(bits, expected):
    return 100 * abs(sinc2_mean(bits) - expected)


# FIGURES

def dc_figures(wave, expected):
    need(wave, "time", "clk", "bs", "rst", "vdd", "x1p", "x1n", "x2p", "x2n", "power")
    release = last_fall(wave, "rst")
    edges = clock_edges_after(wave, release)
    if len(edges) < SETTLE_CYCLES + MEAN_CYCLES:
        raise WaveError(f"{len(edges)} cycles after reset, {SETTLE_CYCLES + MEAN_CYCLES} needed")
    window = edges[SETTLE_CYCLES:SETTLE_CYCLES + MEAN_CYCLES]
    bits = bits_at(wave, window)
    nodes = [wave[name] for name in ("x1p", "x1n", "x2p", "x2n")]
    return {
        "mean": sinc2_mean(bits),
        "err_pct": error_pct(bits, expected),
        "headroom_mv": 1000 * closest_to_rail(wave["time"], wave["vdd"], nodes, release, wave["time"][-1]),
        "power_mw": 1000 * time_mean(wave["time"], wave["power"], window[0], window[-1]),
    }


def running_sum(bits, mean):
    """Partial sums of bit - mean from zero: the first integrator's charge, in DAC units a cycle."""
    sums = [0.0]
    for bit in bits:
        sums.append(sums[-1] + bit - mean)
    return sums


def lead_excess(bits, first, follow):
    """How far the running sum over the first cycles leaves the band it keeps over the cycles after.

    The sum is taken about the plain mean of the following cycles, so a small DC error does not
    drift the band. Every wrong bit in the first cycles moves the whole band by 2 against the
    start, so a stream wrong early starts outside the band it keeps later.
    """
    if len(bits) < first + follow:
        raise WaveError(f"{len(bits)} cycles after data-valid, {first + follow} needed")
    later = bits[first:first + follow]
    sums = running_sum(bits[:first + follow], sum(later) / follow)
    band = sums[first:]
    low, high = min(band), max(band)
    return max(max(low - value, value - high, 0.0) for value in sums[:first + 1])


def state_excess(time, value, instant, start, stop):
    """How far value at instant lies outside the range it keeps over [start, stop], and that range."""
    kept = [v for t, v in zip(time, value) if start <= t <= stop]
    if not kept:
        raise WaveError("no sample in the range window")
    at = value_at(time, value, instant)
    return max(min(kept) - at, at - max(kept), 0.0), max(kept) - min(kept)


def wake_figures(wave, expected, valid_within):
    need(wave, "time", "clk", "bs", "pd", "dv", "vdd", "x1p", "x1n", "x2p", "x2n")
    release = last_fall(wave, "pd")
    half = sum(wave["vdd"]) / len(wave["vdd"]) / 2
    valid = [t for t in crossings(wave["time"], wave["dv"], half, "rise") if t > release]
    if not valid:
        raise WaveError("data-valid never rises after the power-down release")
    edges = clock_edges_after(wave, valid[0])
    cycles = WAKE_FIRST + WAKE_FOLLOW
    if len(edges) < cycles + 1:
        raise WaveError(f"{len(edges)} cycles after data-valid, {cycles + 1} needed")
    bits = bits_at(wave, edges[:cycles])
    figures = {
        "mean": sinc2_mean(bits),
        "err_pct": error_pct(bits, expected),
        "lead_excess": lead_excess(bits, WAKE_FIRST, WAKE_FOLLOW),
    }
    time = wave["time"]
    states_inside = True
    for name in ("x1", "x2"):
        differential = [p - n for p, n in zip(wave[name + "p"], wave[name + "n"])]
        excess, kept = state_excess(time, differential, edges[0], edges[WAKE_FIRST], edges[cycles])
        figures[name + "_excess_mv"] = 1000 * excess
        figures[name + "_range_mv"] = 1000 * kept
        states_inside = states_inside and excess <= STATE_TOLERANCE * kept
    valid_stream = (
        figures["err_pct"] <= valid_within
        and figures["lead_excess"] <= LEAD_TOLERANCE
        and states_inside
    )
    if valid_stream:
        figures["t_valid_us"] = 1e6 * (valid[0] - release)
    return figures


def input_step(wave):
    """Instant of the input step, with the input before and after it, from the recorded vin."""
    time, vin = wave["time"], wave["vin"]
    before, after = vin[0], vin[-1]
    if abs(after - before) < 0.1:
        raise WaveError(f"no input step: vin runs from {before:.4g} to {after:.4g}")
    edge = "rise" if after > before else "fall"
    steps = crossings(time, vin, (before + after) / 2, edge)
    if len(steps) != 1:
        raise WaveError(f"{len(steps)} input steps, one expected")
    return steps[0], before, after


def recovery(wave, edges, expected, within):
    """Start of the first 200-cycle window from which every later window is within the error."""
    windows = len(edges) - MEAN_CYCLES + 1
    if windows < 1:
        raise WaveError(f"{len(edges)} cycles after the step, {MEAN_CYCLES} needed")
    bits = bits_at(wave, edges)
    errors = [error_pct(bits[start:start + MEAN_CYCLES], expected) for start in range(windows)]
    settled = None
    for start in reversed(range(windows)):
        if errors[start] > within:
            break
        settled = start
    return settled, errors[-1]


def last_near_rail(time, supply, nodes, start, margin):
    """Last instant from start on at which any node is within margin volts of either rail."""
    last = None
    for node in nodes:
        for t, v, rail in zip(time, node, supply):
            if t >= start and min(v, rail - v) < margin:
                last = t if last is None else max(last, t)
    return last


def step_figures(wave, within, margin):
    need(wave, "time", "clk", "bs", "rst", "vdd", "x1p", "x1n", "x2p", "x2n", "vin")
    release = last_fall(wave, "rst")
    step, before, after = input_step(wave)
    if step <= release:
        raise WaveError("the input steps before the reset is released")
    edges = clock_edges_after(wave, step)
    settled, last_error = recovery(wave, edges, after, within)
    nodes = [wave[name] for name in ("x1p", "x1n", "x2p", "x2n")]
    figures = {
        "input_before": before,
        "input_after": after,
        "t_step_us": 1e6 * step,
        "err_end_pct": last_error,
        "headroom_mv": 1000 * closest_to_rail(wave["time"], wave["vdd"], nodes, release, wave["time"][-1]),
    }
    if settled is not None:
        figures["t_recover_us"] = 1e6 * (edges[settled] - step)

    # Outputs still near a rail at the end of the run leave t_clear_us unprinted.
    near = last_near_rail(wave["time"], wave["vdd"], nodes, step, margin)
    if near is None:
        figures["t_clear_us"] = 0.0
    elif near < wave["time"][-1]:
        figures["t_clear_us"] = 1e6 * (near - step)
    return figures


def window_bounds(wave, from_us, to_us):
    start = 1e-6 * from_us
    stop = wave["time"][-1] if to_us is None else 1e-6 * to_us
    if not wave["time"][0] <= start < stop <= wave["time"][-1]:
        raise WaveError(f"window {from_us} to {to_us} us lies outside the run")
    return start, stop


def current_figures(wave, vectors, label, start, stop):
    """Signed mean and the sample of largest magnitude of each current, in uA."""
    need(wave, "time", *vectors)
    time = wave["time"]
    figures = {}
    for name in vectors:
        inside = [value for t, value in zip(time, wave[name]) if start <= t <= stop]
        if not inside:
            raise WaveError(f"no sample of {name} in the window")
        figures[f"{name}_{label}_mean_ua"] = 1e6 * time_mean(time, wave[name], start, stop)
        figures[f"{name}_{label}_peak_ua"] = 1e6 * max(inside, key=abs)
    return figures


def headroom_figures(wave, start, stop):
    names = ("x1p", "x1n", "x2p", "x2n")
    need(wave, "time", "vdd", *names)
    time = wave["time"]
    figures = {"headroom_mv": 1000 * closest_to_rail(time, wave["vdd"], [wave[name] for name in names], start, stop)}
    for name in names:
        inside = [value for t, value in zip(time, wave[name]) if start <= t <= stop]
        figures[f"{name}_min_v"] = min(inside)
        figures[f"{name}_max_v"] = max(inside)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a whole-circuit transient")
    parser.add_argument("mode", choices=["dc", "wake", "step", "current", "headroom"])
    parser.add_argument("--input", type=float, help="dc, wake: DC input in full-scale units")
    parser.add_argument("--wave", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wave.txt"))
    parser.add_argument("--wake", action="store_true",
                        help="dc: also the wake-up figures, prefixed wake_, for a record that starts powered down")
    parser.add_argument("--valid-within", type=float, default=2.0,
                        help="wake, step: largest error in %% FS of a valid stream")
    parser.add_argument("--margin-mv", type=float, default=150.0,
                        help="step: distance from either rail that the integrator outputs must clear")
    parser.add_argument("--vector", action="append", default=[], help="current: a current vector in A")
    parser.add_argument("--label", default="window", help="current: name of the window in the figures")
    parser.add_argument("--from-us", type=float, help="current, headroom: window start")
    parser.add_argument("--to-us", type=float, help="current, headroom: window end (default: end of run)")
    args = parser.parse_args(argv)
    if args.mode in ("dc", "wake") and args.input is None:
        parser.error(f"{args.mode} needs --input")
    if args.mode in ("current", "headroom") and args.from_us is None:
        parser.error(f"{args.mode} needs --from-us")
    if args.wake and args.mode != "dc":
        parser.error("--wake goes with dc only")
    if args.mode == "current" and not args.vector:
        parser.error("current needs --vector")
    try:
        wave = read_wave(args.wave)
        if args.mode == "dc":
            figures = dc_figures(wave, args.input)
            if args.wake:
                wake = wake_figures(wave, args.input, args.valid_within)
                figures.update(("wake_" + name, value) for name, value in wake.items())
        elif args.mode == "wake":
            figures = wake_figures(wave, args.input, args.valid_within)
        elif args.mode == "step":
            figures = step_figures(wave, args.valid_within, 1e-3 * args.margin_mv)
        elif args.mode == "current":
            start, stop = window_bounds(wave, args.from_us, args.to_us)
            figures = current_figures(wave, args.vector, args.label, start, stop)
        else:
            start, stop = window_bounds(wave, args.from_us, args.to_us)
            figures = headroom_figures(wave, start, stop)
    except WaveError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # An invalid stream after data-valid leaves t_valid_us unprinted, so its row fails as missing.
    prefix = "wake_" if args.wake else ""
    if (args.mode == "wake" or args.wake) and prefix + "t_valid_us" not in figures:
        print(f"bitstream: error {figures[prefix + 'err_pct']:.3g} % FS, "
              f"lead excess {figures[prefix + 'lead_excess']:.3g}, x1 and x2 "
              f"{figures[prefix + 'x1_excess_mv']:.3g} and {figures[prefix + 'x2_excess_mv']:.3g} mV outside "
              "their later range after data-valid, no valid time", file=sys.stderr)

    # A stream that never settles leaves t_recover_us unprinted in the same way.
    if args.mode == "step" and "t_recover_us" not in figures:
        print(f"bitstream: error {figures['err_end_pct']:.3g} % FS at the end of the run, no recovery",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
