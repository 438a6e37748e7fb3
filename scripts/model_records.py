"""Records of the real-number model too long for CI.

    python3 scripts/model_records.py transfer   doc/transfer.rst and doc/transfer.png
    python3 scripts/model_records.py spectrum   doc/noise_spectrum.rst and doc/noise_spectrum.png

Both run rtl/kadsense_model.sv in Icarus with the committed parameters
(rtl/kadsense_model_params.svh, from a model bench run at tt).

transfer runs the search kadsense_ctrl around the model (bench/model/transfer_tb.sv)
at each imbalance from -2.6 to +2.6 fF in 0.018 fF steps (five a 0.09 fF LSB, so the
residual shows the LSB's own sawtooth and no beat of step and LSB), noise off, and records the
final code, the residual that the code leaves (the imbalance less the level that
the model's DAC cancels at that code, its lag included) and the filter output over two frames after the search. The filter
output's slope against the residual is the trimmed channel's sensitivity, and its
deviation from that line the model's nonlinearity. A residual beyond 0.1 fF, or a
code below the one before it, is a miss.

spectrum runs the model at code 32 with the rounding unit on and all three noise
sources from seed 1 (bench/model/model_tb.sv) for a 20 ms record, and writes the
filter output's density referred to one sense capacitor, as the model bench's
cnoise_af (a quarter of the imbalance that gives the same output).
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "records")
MODEL = os.path.join(ROOT, "rtl", "kadsense_model.sv")
PARAMS = os.path.join(ROOT, "rtl", "kadsense_model_params.svh")
CTRL = os.path.join(ROOT, "rtl", "kadsense_ctrl.sv")
TRANSFER_TB = os.path.join(ROOT, "bench", "model", "transfer_tb.sv")
MODEL_TB = os.path.join(ROOT, "bench", "model", "model_tb.sv")

TRANSFER_STEP_FF = 0.018
IMBALANCES = [round(-2.6 + TRANSFER_STEP_FF * k, 4) for k in range(int(5.2 / TRANSFER_STEP_FF) + 1)]
RESIDUAL_LIMIT = 0.1

SPECTRUM_DT_NS = 2.0
SPECTRUM_STOP_NS = 20.2e6
SPECTRUM_SKIP = 200e-6
SPECTRUM_SAMPLE_NS = 250.0
SPECTRUM_SEGMENT = 16384
STEP_FF = 0.4


class RecordError(Exception):
    """A run failed, or its output is missing or garbled."""


POINT = re.compile(r"^(dc_ff|code|level_ff|vfilt_mv) = (\S+)\s*$")


def point_figures(text):
    """{name: value} of one transfer point; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            name, field = match.groups()
            if name in found:
                raise RecordError(f"{name} printed twice")
            try:
                found[name] = float(field)
            except ValueError:
                raise RecordError(f"{name} is not a number: {field}") from None
            if not math.isfinite(found[name]):
                raise RecordError(f"{name} is not finite: {field}")
    missing = [name for name in ("dc_ff", "code", "level_ff", "vfilt_mv") if name not in found]
    if missing:
        raise RecordError(f"no {', '.join(missing)} in the output")
    return found


def transfer_table(points):
    """Rows (imbalance, code, residual, vfilt, deviation, miss) and (slope, worst deviation).

    The slope is the least-squares line through the origin of the filter output
    against the residual; the deviation is in fF, from that line.
    """
    if len(points) < 2:
        raise RecordError("too few transfer points")
    residual = numpy.array([p["dc_ff"] - p["level_ff"] for p in points])
    vfilt = numpy.array([p["vfilt_mv"] for p in points])
    if not numpy.any(residual):
        raise RecordError("every residual is zero")
    slope = float(numpy.dot(residual, vfilt) / numpy.dot(residual, residual))
    if slope == 0:
        raise RecordError("the filter output does not follow the residual")
    rows = []
    previous = None
    for point, left, out in zip(points, residual, vfilt):
        deviation = out / slope - left
        misses = []
        if abs(left) > RESIDUAL_LIMIT:
            misses.append("residual")
        if previous is not None and point["code"] < previous:
            misses.append("code falls")
        previous = point["code"]
        rows.append((point["dc_ff"], int(point["code"]), float(left), float(out), float(deviation), ", ".join(misses)))
    return rows, slope, max(abs(row[4]) for row in rows)


def run(command, folder, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise RecordError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


def compile_bench(folder, sources, top, dt_ns=None):
    """Icarus image of the model with the committed parameters, the time step changed if asked."""
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(PARAMS) as handle:
        params = handle.read()
    if dt_ns is not None:
        params, count = re.subn(r"^(localparam real DT_NS\s*=\s*)\S+;", rf"\g<1>{dt_ns:g};", params, flags=re.MULTILINE)
        if count != 1:
            raise RecordError("the parameter file has no single DT_NS")
    with open(os.path.join(folder, "kadsense_model_params.svh"), "w") as handle:
        handle.write(params)
    shutil.copy(MODEL, folder)
    image = os.path.join(folder, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image, os.path.join(folder, "kadsense_model.sv")] + sources,
        folder, os.path.join(folder, "iverilog.log"))
    return image


def transfer(jobs):
    folder = os.path.join(WORK, "transfer")
    image = compile_bench(folder, [CTRL, TRANSFER_TB], "transfer_tb")

    def point(index):
        dc = IMBALANCES[index]
        text = run(["vvp", "-n", image, f"+dc_ff={dc}"], folder, os.path.join(folder, f"point_{index:03d}.log"))
        return point_figures(text)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(point, range(len(IMBALANCES))))
    rows, slope, worst = transfer_table(points)
    write_transfer(rows, slope, worst)
    misses = [row for row in rows if row[5]]
    print(f"transfer: {len(rows)} points, sensitivity {slope:.2f} mV/fF, worst deviation {worst * 1e3:.2f} aF, "
          f"{len(misses)} misses")
    return 0


def write_transfer(rows, slope, worst):
    lines = ["Transfer over +-2.6 fF, from the model", "=" * 38, "",
             "Generated by ``make transfer`` (scripts/model_records.py transfer): the search",
             "kadsense_ctrl around the real-number model (rtl/kadsense_model.sv, parameters from",
             "the model bench at tt in rtl/kadsense_model_params.svh), noise off, one run a point.",
             "The residual is the imbalance less the model's level of the final code; the filter",
             "output is its mean over two frames after the search, hold pulsing. A residual",
             f"beyond {RESIDUAL_LIMIT} fF, or a code below the one before it, is marked.", "",
             f"Sensitivity after trim: {slope:.2f} mV/fF at the filter output. Largest deviation",
             f"from that line: {worst * 1e3:.2f} aF. The model has no amplitude nonlinearity, so the",
             "deviation shows only settling, and the codes carry the DAC's bit weights from the",
             "transistors.", "",
             "============= ====== ============== ============= ============== ============",
             "Imbalance fF  Code   Residual (fF)  Filter (mV)   Deviation (aF) Miss",
             "============= ====== ============== ============= ============== ============"]
    for dc, code, left, out, deviation, miss in rows:
        lines.append(f"{dc:<+13.2f} {code:<6d} {left:<+14.4f} {out:<+13.3f} {deviation * 1e3:<+14.2f} {miss}".rstrip())
    lines.append(lines[-len(rows) - 1])
    lines += ["", ".. image:: transfer.png", ""]
    with open(os.path.join(ROOT, "doc", "transfer.rst"), "w") as handle:
        handle.write("\n".join(lines))
    plot_transfer(rows)


def plot_transfer(rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    dc = [row[0] for row in rows]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.step(dc, [row[1] for row in rows], where="mid")
    top.set_ylabel("final code")
    top.grid(True, alpha=0.3)
    bottom.plot(dc, [row[2] for row in rows], marker=".")
    for level in (-RESIDUAL_LIMIT, RESIDUAL_LIMIT):
        bottom.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("residual (fF)")
    bottom.set_xlabel("imbalance (fF)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Search over +-2.6 fF, real-number model")
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "transfer.png"), dpi=80)


def density(time, value, sample):
    """(frequency, one-sided density) of a record by Welch's method, Hann windows, half overlap."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    from model_bench import BenchError, welch
    try:
        freq, power = welch(time, value, sample, SPECTRUM_SEGMENT, SPECTRUM_SKIP)
    except BenchError as error:
        raise RecordError(str(error)) from None
    return freq, numpy.sqrt(power)


def read_record(path):
    time, value = [], []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:2] != ["time", "vfilt"]:
            raise RecordError(f"{path}: unexpected header {header}")
        for line in handle:
            fields = line.split()
            if len(fields) < 2:
                raise RecordError(f"{path}: short line {line.strip()}")
            time.append(float(fields[0]) * 1e-9)
            value.append(float(fields[1]))
    return time, value


def step_sensitivity(image, folder):
    """Filter output per fF of the model for the model bench's 0.4 fF step, noise off."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    from model_bench import STEP_AT, STOP, step_height
    run(["vvp", "-n", image, "+code=32", "+search=1", "+hold_on=1", f"+step_ff={STEP_FF}",
         f"+step_at_ns={STEP_AT * 1e9:.1f}", f"+stop_ns={STOP * 1e9 + 1000:.1f}", "+sample_ns=10",
         "+record=step.txt"], folder, os.path.join(folder, "step.log"))
    return step_height(*read_record(os.path.join(folder, "step.txt"))) / STEP_FF


def spectrum():
    folder = os.path.join(WORK, "spectrum")
    image = compile_bench(folder, [MODEL_TB], "model_tb", dt_ns=SPECTRUM_DT_NS)
    sensitivity = step_sensitivity(image, folder)
    run(["vvp", "-n", image, "+code=32", "+search=1", "+hold_on=1", "+noise=1",
         f"+stop_ns={SPECTRUM_STOP_NS:.1f}", f"+sample_ns={SPECTRUM_SAMPLE_NS:g}", "+record=noise.txt"],
        folder, os.path.join(folder, "noise.log"))
    freq, mv = density(*read_record(os.path.join(folder, "noise.txt")), SPECTRUM_SAMPLE_NS * 1e-9)
    per_capacitor = mv / abs(sensitivity) * 1e3 / 4
    band = (freq >= 1e3) & (freq <= 10e3)
    floor = math.sqrt(float(numpy.mean(per_capacitor[band] ** 2)))
    write_spectrum(freq, per_capacitor, sensitivity, floor)
    print(f"spectrum: sensitivity {sensitivity:.2f} mV/fF, floor 1 to 10 kHz {floor:.4g} aF/rtHz per capacitor")
    return 0


def write_spectrum(freq, per_capacitor, sensitivity, floor):
    marks = [250, 500, 1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3]
    lines = ["Output noise spectrum, from the model", "=" * 37, "",
             "Generated by ``make spectrum`` (scripts/model_records.py spectrum): the real-number",
             "model at code 32 with the rounding unit on and hold pulsing, its three noise sources",
             "(the amplifier's .noise density, the reset's kT/C sample, the DAC's low-frequency",
             "noise) from seed 1, a 20 ms record of the filter output. Welch's method, Hann windows",
             f"of {SPECTRUM_SEGMENT * SPECTRUM_SAMPLE_NS * 1e-6:.2f} ms, half overlap. The density is referred to one sense capacitor",
             f"through the model's own step sensitivity ({sensitivity:.2f} mV/fF), as a quarter of the",
             "imbalance that gives the same output.", "",
             f"Floor from 1 to 10 kHz: {floor:.4g} aF/rtHz per capacitor (stretch row cap_noise: 0.003).", "",
             "=============== =====================",
             "Frequency (kHz) Density (aF/rtHz)",
             "=============== ====================="]
    for mark in marks:
        index = int(numpy.argmin(numpy.abs(freq - mark)))
        lines.append(f"{freq[index] / 1e3:<15.2f} {per_capacitor[index]:.4g}")
    lines += ["=============== =====================", "", ".. image:: noise_spectrum.png", ""]
    with open(os.path.join(ROOT, "doc", "noise_spectrum.rst"), "w") as handle:
        handle.write("\n".join(lines))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    keep = (freq >= 200) & (freq <= 200e3)
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.loglog(freq[keep], per_capacitor[keep])
    axes.axhline(0.003, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("aF/rtHz, one sense capacitor")
    axes.set_title("Output noise referred to the sensor, real-number model")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "noise_spectrum.png"), dpi=80)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("transfer", "spectrum"):
        print("usage: model_records.py transfer|spectrum", file=sys.stderr)
        return 2
    try:
        if argv[1] == "transfer":
            return transfer(int(os.environ.get("RECORD_JOBS", min(8, os.cpu_count() or 1))))
        return spectrum()
    except (RecordError, OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
