"""Frame-by-frame response of the channel to one frame's reset sample.

The pedestal bench steps both sense nodes apart at one reset release and lets the
next reset take the step away. Each frame's mean filter output, less the mean of
the two frames before the step, is divided by the node step (the mean differential
node voltage over the step's frame against the frame before, both without their
reset period). resp_K is frame K's share, counted from the step's own frame, in
mV of filter output per mV at the node, and resp_sum their sum over 8 frames.
"""

import os
import sys

from residual import edges, window_mean
from spicedata import DataError, columns, need

FRAMES = 8
BASELINE = 2
RESET = 0.5e-6


def response(time, lp, node, reset, step, vdd):
    """(node step in V, per-frame responses) from one pedestal run."""
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise DataError("time does not increase")
    rises = edges(time, step, max(step) / 2, rising=True) if max(step) > 0 else []
    if len(rises) != 1:
        raise DataError(f"expected one step, found {len(rises)}")
    stepped = rises[0]
    starts = edges(time, reset, vdd / 2, rising=True)
    before = [moment for moment in starts if moment <= stepped]
    if len(before) < BASELINE + 1:
        raise DataError("too few frames before the step")
    after = [moment for moment in starts if moment > stepped]
    if len(after) < FRAMES:
        raise DataError(f"the run holds {len(after)} frame starts after the step's, not {FRAMES}")
    frames = before[-(BASELINE + 1):] + after[:FRAMES]
    means = [window_mean(time, lp, start, stop) for start, stop in zip(frames, frames[1:])]
    base = sum(means[:BASELINE]) / BASELINE

    own = frames[BASELINE]
    stepped_node = window_mean(time, node, own + RESET, frames[BASELINE + 1])
    earlier_node = window_mean(time, node, frames[BASELINE - 1] + RESET, own)
    height = stepped_node - earlier_node
    if abs(height) < 1e-5:
        raise DataError(f"the node step is {height * 1e3:.3g} mV")
    return height, [(mean - base) / height for mean in means[BASELINE:]]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "pedestal.txt")
    try:
        table = columns(path)
        time, lp, node, reset, step = need(table, "time", "lpd", "node", "v(rst_sense)", "v(ped)", path=path)
        height, shares = response(time, lp, node, reset, step, vdd)
    except DataError as error:
        print(f"pedestal: {error}", file=sys.stderr)
        return 2
    print(f"node_step_mv = {height * 1e3:.4g}")
    for index, share in enumerate(shares):
        print(f"resp_{index} = {share:.4g}")
    print(f"resp_sum = {sum(shares):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
