#!/usr/bin/env python3
import argparse
import math
import os
import sys

from bitstream import WaveError, need, read_wave, value_at

# A record that falls short of a whole period by less than this fraction of one still counts it, because
# the end time and the frequency are rounded.
PERIOD_TOLERANCE = 1e-6


def whole_window(time, start, freq):
    """Start and stop of the largest whole number of signal periods from start to the end of the record."""
    if not freq > 0:
        raise WaveError(f"signal frequency {freq:.4g} Hz is not positive")
    if not time[0] <= start < time[-1]:
        raise WaveError(f"start {start:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    span = (time[-1] - start) * freq
    count = math.floor(span + PERIOD_TOLERANCE)
    if count < 1:
        raise WaveError(f"{span:.3g} periods after {start:.4g} s, one whole period needed")
    return start, min(start + count / freq, time[-1])


def rms_swing(time, x1p, x1n, freq, start):
    """RMS of x1p - x1n over the largest whole number of periods after start, in volts."""
    begin, stop = whole_window(time, start, freq)

    def differential(instant):
        return value_at(time, x1p, instant) - value_at(time, x1n, instant)

    points = [(begin, differential(begin))]
    points += [(t, p - n) for t, p, n in zip(time, x1p, x1n) if begin < t < stop]
    points.append((stop, differential(stop)))

    # Each segment's square is integrated exactly, because the output step is not uniform.
    area = sum((t1 - t0) * (v0 * v0 + v0 * v1 + v1 * v1) / 3
               for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return math.sqrt(area / (stop - begin))


def main(argv=None):
    parser = argparse.ArgumentParser(description="RMS differential swing of the first integrator")
    parser.add_argument("file", help="wrdata record with time, x1p and x1n")
    parser.add_argument("--freq", type=float, required=True, help="signal frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="end of settling in s")
    parser.add_argument("--name", default="x1_rms_mv", help="name of the printed figure")
    args = parser.parse_args(argv)

    # A post script starts in the project's root, so a relative path is taken from the run folder.
    path = args.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    try:
        wave = read_wave(path)
        need(wave, "x1p", "x1n")
        swing = rms_swing(wave["time"], wave["x1p"], wave["x1n"], args.freq, args.start)
    except WaveError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {1000 * swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
