"""Synthetic wrdata files for the tests of tools/bitstream.py."""

PERIOD = 250e-9
SUPPLY = 1.8
EDGE = 1e-9
STEP = 5e-9


def first_order(mean, count):
    """Bits of a first-order modulator on a DC input; periodic, so its running mean is exact."""
    bits, state = [], 0.0
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        state += mean - bit
        bits.append(bit)
    return bits


def square(instant, rise_at, fall_at):
    """A 0/1 level that rises at rise_at and falls at fall_at, with linear EDGE-long ramps."""
    def ramp(start):
        return min(max((instant - start) / EDGE, 0.0), 1.0)
    return ramp(rise_at) - ramp(fall_at)


def clock(instant):
    phase = instant % PERIOD
    start = instant - phase
    return square(instant, start, start + PERIOD / 2)


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def stream(bits, first_bit_at, times):
    """BS holding bit n from the CLK falling edge that starts it (plus 2 ns) for one period."""
    levels = []
    for instant in times:
        index = int((instant - first_bit_at) // PERIOD)
        index = min(max(index, 0), len(bits) - 1)
        levels.append(SUPPLY if bits[index] > 0 else 0.0)
    return levels


def timeline(cycles):
    count = int(cycles * PERIOD / STEP) + 1
    return [index * STEP for index in range(count)]


def dc_wave(path, mean, release_cycle=8, cycles=270, before=1, nodes=None, power=1e-3):
    """Whole-circuit dc run: RST high until release_cycle, then bits of a first-order modulator.

    Bits before the release are all equal to `before`, so a window started on the wrong RST edge
    reads a different mean.
    """
    times = timeline(cycles)
    release = release_cycle * PERIOD + PERIOD / 4
    converted = first_order(mean, cycles)
    bits = [before] * (release_cycle + 1) + converted
    first_bit_at = PERIOD / 2 + 2e-9
    nodes = nodes or {}
    columns = {
        "time": times,
        "clk": [SUPPLY * clock(t) for t in times],
        "bs": stream(bits, first_bit_at - PERIOD, times),
        "rst": [SUPPLY * square(t, -1.0, release) for t in times],
        "vdd": [SUPPLY] * len(times),
    }
    for name in ("x1p", "x1n", "x2p", "x2n"):
        columns[name] = [nodes.get(name, 0.9)] * len(times)
    columns["power"] = [power] * len(times)
    write(path, columns)


def second_order(mean, count, skip=500, a=0.38, k=1.0, c=0.45):
    """Bits of the ideal second-order loop on a DC input, after skip cycles from rest.

    Each cycle is integrated in two halves, the first with the previous bit and the second with the
    new one, as the retiming flip-flop applies it half a period late.
    """
    x1 = e = 0.0
    bit, bits = 1, []
    for _ in range(skip + count):
        new = 1 if e - c * bit >= 0 else -1
        for applied in (bit, new):
            x1 += a * (mean - applied) / 2
            e += k * (mean + x1 - applied) / 2
        bit = new
        bits.append(new)
    return bits[skip:]


def wake_wave(path, mean, release=2e-6, valid=9.5e-6, cycles=280, power_down=(0.5e-6, 1e-6), bits=None,
              x1_at_valid=None):
    """Wake run: two PD pulses, the second ending at release; DV rises at valid.

    bits, when given, are the bits from data-valid on (a first-order stream otherwise). x1_at_valid
    holds X1 at that differential level for the first cycle after DV; it is a 0.1 V square wave
    about zero from then on, and X2 a 0.05 V one.
    """
    times = timeline(cycles)
    after = bits if bits is not None else first_order(mean, cycles)
    # The first CLK edge after DV is the one after the edge that DV rises with.
    head = int(valid / PERIOD) + 1
    stream_bits = [-1] * head + list(after)
    first_edge = head * PERIOD

    def level(instant, swing, held):
        if held is not None and instant < first_edge + PERIOD / 2:
            return held
        return swing if int(instant / PERIOD) % 2 else -swing

    columns = {
        "time": times,
        "clk": [SUPPLY * clock(t) for t in times],
        "bs": stream(stream_bits, PERIOD / 2 + 2e-9 - PERIOD, times),
        "pd": [SUPPLY * max(square(t, *power_down), square(t, 1.5e-6, release)) for t in times],
        "dv": [SUPPLY * square(t, valid, 1.0) for t in times],
        "vdd": [SUPPLY] * len(times),
    }
    x1 = [level(t, 0.05, x1_at_valid) for t in times]
    x2 = [level(t, 0.025, None) for t in times]
    columns["x1p"] = [0.9 + v / 2 for v in x1]
    columns["x1n"] = [0.9 - v / 2 for v in x1]
    columns["x2p"] = [0.9 + v / 2 for v in x2]
    columns["x2n"] = [0.9 - v / 2 for v in x2]
    write(path, columns)


def step_wave(path, before, after, step_cycle=40, lag=60, cycles=400, release_cycle=8, late_glitch=None,
              railed=None):
    """Input step at step_cycle; the bits follow the new input lag cycles later.

    Until then they are those of a first-order modulator on the old input. late_glitch =
    (cycle, count) replaces count bits from that cycle with the old input's sign. railed =
    (name, level, until_cycle) holds one integrator output at level until that cycle.
    """
    times = timeline(cycles)
    step = step_cycle * PERIOD + PERIOD / 8
    switch = step_cycle + lag
    bits = first_order(before, switch) + first_order(after, cycles - switch + 1)
    if late_glitch:
        start, count = late_glitch
        wrong = 1 if before > 0 else -1
        bits[start:start + count] = [wrong] * count
    release = release_cycle * PERIOD + PERIOD / 4
    columns = {
        "time": times,
        "clk": [SUPPLY * clock(t) for t in times],
        "bs": stream(bits, PERIOD / 2 + 2e-9 - PERIOD, times),
        "rst": [SUPPLY * square(t, -1.0, release) for t in times],
        "vdd": [SUPPLY] * len(times),
        "x1p": [0.9] * len(times),
        "x1n": [0.9] * len(times),
        "x2p": [0.9] * len(times),
        "x2n": [0.9] * len(times),
        "vin": [before + (after - before) * square(t, step, 1.0) for t in times],
    }
    if railed:
        name, level, until = railed
        columns[name] = [level if t < until * PERIOD else 0.9 for t in times]
    write(path, columns)


def level_wave(path, levels, nodes=None, cycles=40):
    """Piecewise-constant vectors: levels maps a name to [(from_s, value), ...] in time order."""
    times = timeline(cycles)
    columns = {"time": times, "vdd": [SUPPLY] * len(times)}
    for name in ("x1p", "x1n", "x2p", "x2n"):
        columns[name] = [0.9] * len(times)
    for name, steps in {**(nodes or {}), **levels}.items():
        values = []
        for instant in times:
            current = steps[0][1]
            for start, value in steps:
                if instant >= start:
                    current = value
            values.append(current)
        columns[name] = values
    write(path, columns)
