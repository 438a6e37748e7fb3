"""Datasheet curves from a run of the ac and noise benches.

    plot_datasheet.py SPEC_FOLDER

SPEC_FOLDER is a run's spec/ folder, for example build/signoff/kadsense/spec after
`signoff run`. It reads ac/CORNER/ac_curve.txt and noise/CORNER/noise_curve.txt for
each corner present (tt is required) and writes doc/gain_phase.png and
doc/input_noise.png. From the model bench at tt it reads the transistors' filter
output with and without the 0.4 fF step (model/tt/channel.txt, channel_off.txt)
and the model's (model/tt/model/step.txt) and writes doc/model_step.png: the
transistors' step as the difference of the two runs, as the bench's agreement_pct
takes it, and the model's less its mean over the baseline frames.
"""

import os
import sys

from spicedata import DataError, columns, need

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def curves(spec, bench, name, wanted):
    """{corner: (frequency, *columns)} for every corner run; tt must be there."""
    found = {}
    for corner in CORNERS:
        path = os.path.join(spec, bench, corner, name)
        if not os.path.exists(path):
            if corner == "tt":
                raise DataError(f"{path} is missing")
            continue
        table = columns(path)
        found[corner] = need(table, "frequency", *wanted, path=path)
    return found


def step_records(spec):
    """((time s, mV) transistors, (time s, mV) model): the difference of the two channel
    runs, and the model less its baseline mean."""
    from model_bench import BenchError, frames_mean, run_difference, BASE_FRAMES, STEP_AT

    folder = os.path.join(spec, "model", "tt")
    paths = [os.path.join(folder, name) for name in ("channel.txt", "channel_off.txt")]
    model = os.path.join(folder, "model", "step.txt")
    for path in paths + [model]:
        if not os.path.exists(path):
            raise DataError(f"{path} is missing")
    runs = [need(columns(path), "time", "lpd", path=path) for path in paths]
    try:
        time_t, difference = run_difference(*runs)
    except BenchError as error:
        raise DataError(str(error)) from None
    time_m, vfilt = need(columns(model), "time", "vfilt", path=model)
    time_m = [t * 1e-9 for t in time_m]
    base = frames_mean(time_m, vfilt, BASE_FRAMES)
    return ((list(time_t), [v * 1e3 for v in difference]), (time_m, [v - base for v in vfilt])), STEP_AT


def db(values):
    import math
    return [20 * math.log10(value) for value in values]


def main(argv):
    if len(argv) != 2:
        print("usage: plot_datasheet.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        ac = curves(argv[1], "ac", "ac_curve.txt", ("gain", "phase_deg"))
        noise = curves(argv[1], "noise", "noise_curve.txt", ("vn_curve",))
        step, step_at = step_records(argv[1])
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    for corner, (freq, gain, phase) in ac.items():
        upper.semilogx(freq, db(gain), color=COLOURS[corner], label=corner, linewidth=1)
        lower.semilogx(freq, phase, color=COLOURS[corner], linewidth=1)
    upper.axvline(1e6, color="0.6", linewidth=0.6)
    lower.axvline(1e6, color="0.6", linewidth=0.6)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(fontsize=8)
    upper.grid(True, which="both", linewidth=0.3)
    lower.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig("doc/gain_phase.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (freq, vn) in noise.items():
        axis.loglog(freq, [value * 1e9 for value in vn], color=COLOURS[corner], label=corner, linewidth=1)
    axis.axvline(1e6, color="0.6", linewidth=0.6)
    axis.axhline(20, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig("doc/input_noise.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for (time, value), label, style in zip(step, ("transistors", "model"), ("-", "--")):
        axis.plot([t * 1e6 for t in time], value, style, label=label, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("filter output less baseline (mV)")
    axis.set_title(f"0.4 fF step at {step_at * 1e6:.1f} us, code 32, tt", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig("doc/model_step.png")
    print("wrote doc/gain_phase.png, doc/input_noise.png and doc/model_step.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
