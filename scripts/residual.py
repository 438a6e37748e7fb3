"""Residual sensor offset from a whole-channel null run.

The frame in which search falls is the first with the code standing. The residual
is read one frame later, over the next two frames (the filter is still settling
from the last code change before that), and the 0.4 fF reference step that follows
gives the sensitivity from two frames read one frame after it:
residual = step x V1 / (V2 - V1).
"""

import bisect
import os
import statistics
import sys

from spicedata import DataError, columns, need

STEP_FF = 0.4


def edges(time, level, threshold, rising):
    """Times at which level crosses threshold in one direction, interpolated."""
    found = []
    for index in range(len(time) - 1):
        a, b = level[index], level[index + 1]
        crossed = a < threshold <= b if rising else a >= threshold > b
        if crossed:
            share = (threshold - a) / (b - a)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def window_mean(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:.4g}-{stop:.4g} s lies outside the run ({time[0]:.4g}-{time[-1]:.4g} s)")

    def at(moment):
        index = bisect.bisect_right(time, moment) - 1
        index = min(max(index, 0), len(time) - 2)
        t0, t1 = time[index], time[index + 1]
        share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
        return value[index] + share * (value[index + 1] - value[index])

    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, at(start))] + list(zip(time[first:last], value[first:last])) + [(stop, at(stop))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def residual(time, lp, search, reset, step, vdd):
    """Residual in fF, with the two window means and the frame timing."""
    # ngspice may write two points at one breakpoint time; time must never fall
    if len(time) < 2 or time[-1] <= time[0] or any(b < a for a, b in zip(time, time[1:])):
        raise DataError("time does not increase")
    falls = edges(time, search, vdd / 2, rising=False)
    if not falls:
        raise DataError("search never falls: the code never stood")
    stood = falls[-1]
    frames = [moment for moment in edges(time, reset, vdd / 2, rising=False) if moment > stood]
    if len(frames) < 3:
        raise DataError("too few reset pulses after the code stood to time the frames")
    period = statistics.median(b - a for a, b in zip(frames, frames[1:]))
    before = (stood + period, stood + 3 * period)
    after = (stood + 5 * period, stood + 7 * period)
    for (start, stop), expected in ((before, 0.0), (after, 1.0)):
        inside = [level for moment, level in zip(time, step) if start <= moment <= stop]
        if not inside or any(abs(level - expected) > 0.01 for level in inside):
            raise DataError(f"the reference step is not {expected:g} over {start:.4g}-{stop:.4g} s")
    v1 = window_mean(time, lp, *before)
    v2 = window_mean(time, lp, *after)
    if v2 == v1:
        raise DataError("the reference step moved nothing")
    return STEP_FF * v1 / (v2 - v1), v1, v2, stood, period


def final_code(bits, vdd):
    """The trim code at the end of the run, from the six trim waveforms, LSB first."""
    return sum(1 << place for place, level in enumerate(bits) if level[-1] > vdd / 2)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "null.txt")
    try:
        table = columns(path)
        time, lp, search, reset, step, supply = need(
            table, "time", "lpd", "v(search)", "v(rst_sense)", "v(stp)", "v(vdd)", path=path)
        value, v1, v2, stood, period = residual(time, lp, search, reset, step, max(supply))
    except DataError as error:
        print(f"residual: {error}", file=sys.stderr)
        return 2
    print(f"code stood at {stood * 1e6:.3f} us, frame {period * 1e6:.3f} us")
    print(f"lp_before_mv = {v1 * 1e3:.5g}")
    print(f"lp_after_mv = {v2 * 1e3:.5g}")
    print(f"residual_ff = {value:.5g}")
    bits = [table.get(f"v(trim{place})") for place in range(6)]
    if all(bits):
        print(f"code = {final_code(bits, max(supply))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
