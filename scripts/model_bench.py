"""The model bench: block figures for kadsense_model, and the model against the transistors.

At the corner that signoff gives, three ngspice decks (bench/model/) run on the
corner's header and netlist in $SIGNOFF_DIR. The channel at rest gives the gain and
its sign, the high-pass and bandwidth, the node's step per fF, the .noise density,
the DAC's low-frequency noise, and three transients: the DDA output's response to
the carrier's edges through the sensor and through the DAC at code 44 (about 1 fF,
where the output stays linear), with the demodulator's switching instants, and the
DAC's levels and rounding unit read code by code under the running carrier, as
bench/trim.sp reads the span, because the DAC's reference is the carrier's high
level held while the carrier is high. The demodulator bench gives the
filter corner. The model is then compiled in Icarus with those figures and set
against the whole channel on transistors at code 32 with the rounding unit on and
bench clocks, run twice from the same operating point: once with a 0.4 fF step at
42.7 us and once without it.

agreement_pct is 100 |Dm - Dt| / |Dt|. Dt is the mean over frames 7 and 8 (56.5 to
72.5 us) of the difference of the two transistor runs' filter outputs (lp_p - lp_n),
the run without the step interpolated onto the other's time points, so that the
start-up from the operating point cancels. Dm is the model's filter output under the
same clocks and step, over frames 7 and 8 less its mean over frames 3 and 4 (24.5 to
40.5 us); the model starts settled. shape_pct is the rms difference of the two step
responses (the transistors' difference of runs, the model less its baseline) from
the step to the end of frame 8, over |Dt|. The reset switch time constant and the
sensitivity sens_mv_per_ff still come from the run with the step alone, the latter
over frames 7 and 8 less frames 3 and 4.

cnoise_af is the capacitance noise floor of the model, referred to one sense
capacitor: the root of the mean power density of the filter output from 1 to 10 kHz
(Welch, Hann windows of 512 us, a 3 ms record with all three noise sources from
seed 1), over the model's own sensitivity, as a change of each capacitor in the
bridge pattern (a quarter of the imbalance). cnoise_bridge_af is the same floor as
an imbalance.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

import numpy

from residual import edges, window_mean
from spicedata import DataError, columns, need

ROOT = os.getcwd()
TEMPLATES = os.path.join(ROOT, "bench", "model")
MODEL = os.path.join(ROOT, "rtl", "kadsense_model.sv")
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_CELL_NAMES = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_1", "sg13g2_buf_2",
                  "sg13g2_nand2_1", "sg13g2_nor2_1")
BOLTZMANN = 1.380649e-23
CARRIER = 1.2
CODES = (0, 1, 2, 4, 8, 16, 32, 63)

# whole-channel run
FRAME = 8e-6
FIRST_FRAME = 0.5e-6
STEP_FF = 0.4
STEP_AT = 42.7e-6
STOP = 72.5e-6
# The transistor runs start from an operating point and settle over the first
# frames; the model and sens_mv_per_ff take frames 3 and 4 as their baseline.
BASE_FRAMES = (3, 4)
READ_FRAMES = (7, 8)
# largest difference of the two transistor runs before the step, as a share of Dt
SAME_START = 1e-3
SWITCH_WINDOW = 0.47e-6

# carrier edges of the step transients: sources start their edges at 25 ns + k x 500 ns
EDGE_TIMES = (1.025e-6, 1.525e-6)

# noise record
NOISE_DT_NS = 2.0
NOISE_STOP_NS = 3.1e6
NOISE_SKIP = 100e-6
NOISE_SAMPLE_NS = 250.0
NOISE_SEGMENT = 2048
NOISE_BAND = (1e3, 10e3)


class BenchError(Exception):
    """A simulation failed, or a figure is missing or garbled."""


# output parsing

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(text):
    """The last value printed under each name as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise BenchError(f"{name} is not a number: {field}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {field}")
        found[name] = value
    return found


def require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return [found[name] for name in names]


# small-signal figures

def crossing(freq, value, level, rising, last=False):
    """Frequency at which value crosses level, interpolated on a log axis."""
    hits = []
    for index in range(len(value) - 1):
        a, b = value[index], value[index + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            share = (level - a) / (b - a)
            hits.append(math.exp(math.log(freq[index]) + share * (math.log(freq[index + 1]) - math.log(freq[index]))))
    if not hits:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    return hits[-1] if last else hits[0]


def at_frequency(freq, value, target):
    for index in range(len(freq) - 1):
        if freq[index] <= target <= freq[index + 1]:
            share = (target - freq[index]) / (freq[index + 1] - freq[index])
            return value[index] + share * (value[index + 1] - value[index])
    raise BenchError(f"{target:.4g} Hz lies outside the sweep")


def ac_figures(freq, gain, node, imbalance):
    """Gain at 1 MHz (dB), midband gain with its sign, bandwidth, high-pass and node step."""
    magnitude = [abs(value) for value in gain]
    g1 = at_frequency(freq, magnitude, 1e6)
    sign = 1.0 if at_frequency(freq, [value.real for value in gain], 1e6) > 0 else -1.0
    node_1m = at_frequency(freq, [abs(value) for value in node], 1e6)
    return {
        "gain_db": 20 * math.log10(g1),
        "gain_1m": sign * g1,
        # both corners against the 1 MHz gain, as bench/ac.sp reads them, so that
        # the dc path's peak near 50 kHz and the gain loop's near 20 MHz move neither
        "bw_mhz": crossing(freq, magnitude, g1 / math.sqrt(2), rising=False, last=True) / 1e6,
        "hp_khz": crossing(freq, magnitude, g1 / math.sqrt(2), rising=True) / 1e3,
        # the ac carriers differ by 2 V, the bench's square waves by 2.4 V peak to peak
        "knode_mv_per_ff": CARRIER * node_1m / imbalance * 1e3,
    }


def filter_corner(freq, gain):
    """-3 dB corner of a low-pass, from its first point."""
    return crossing(freq, gain, gain[0] / math.sqrt(2), rising=False)


# step responses

def line_fit(time, value, start, stop):
    points = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(points) < 4:
        raise BenchError(f"too few points from {start:.4g} to {stop:.4g} s")
    t = numpy.array([p[0] for p in points])
    v = numpy.array([p[1] for p in points])
    slope, offset = numpy.polyfit(t - start, v, 1)
    return lambda moment: offset + slope * (moment - start)


def edge_response(time, value, edge, before=(350e-9, 50e-9), after=(150e-9, 450e-9)):
    """(height, area deficit in s, 10-90 rise in s) of the response to an edge at time edge.

    The settled levels before and after are straight lines through the half-periods'
    settled parts, so the dc path's droop stays out of the fast part f. The deficit is
    the integral of 1 - f from the edge to the end of the fit window.
    """
    prev = line_fit(time, value, edge - before[0], edge - before[1])
    late = line_fit(time, value, edge + after[0], edge + after[1])
    height = late(edge) - prev(edge)
    if abs(height) < 1e-9:
        raise BenchError("the edge gives no step")
    grid = numpy.linspace(edge, edge + after[1], 4001)
    sampled = numpy.interp(grid, time, value)
    fast = (sampled - numpy.array([prev(t) for t in grid])) / numpy.array([late(t) - prev(t) for t in grid])
    deficit = float(numpy.trapezoid(1 - fast, grid))
    rise = []
    for level in (0.1, 0.9):
        above = numpy.nonzero(fast >= level)[0]
        if len(above) == 0:
            raise BenchError(f"the step never reaches {level:.0%}")
        rise.append(grid[above[0]])
    return height, deficit, rise[1] - rise[0]


def two_pole_rise(tau1, tau2):
    """10-90 rise of two real poles, numerically."""
    span = 12 * (tau1 + tau2)
    t = numpy.linspace(0, span, 20001)
    if abs(tau1 - tau2) < 1e-6 * (tau1 + tau2):
        step = 1 - (1 + t / tau1) * numpy.exp(-t / tau1)
    elif tau2 == 0:
        step = 1 - numpy.exp(-t / tau1)
    else:
        step = 1 - (tau1 * numpy.exp(-t / tau1) - tau2 * numpy.exp(-t / tau2)) / (tau1 - tau2)
    return float(t[numpy.argmax(step >= 0.9)] - t[numpy.argmax(step >= 0.1)])


def fit_poles(deficit, rise):
    """(delay, slow pole, fast pole) with the deficit and rise of a measured step.

    One pole has rise/deficit 2.197 and two equal poles 1.678; between them the
    poles split, and below it the two equal poles take a pure delay as well.
    """
    if deficit <= 0 or rise <= 0:
        raise BenchError(f"a step of deficit {deficit:.3g} s and rise {rise:.3g} s")
    ratio = rise / deficit
    if ratio >= math.log(9):
        return 0.0, deficit, 0.0
    equal = two_pole_rise(1.0, 1.0) / 2.0
    if ratio <= equal:
        tau = rise / two_pole_rise(1.0, 1.0)
        return deficit - 2 * tau, tau, tau
    low, high = 1e-4, 0.5
    for _ in range(60):
        share = (low + high) / 2
        if two_pole_rise(deficit * (1 - share), deficit * share) / deficit > ratio:
            low = share
        else:
            high = share
    share = (low + high) / 2
    return 0.0, deficit * (1 - share), deficit * share


def switch_instant(time, enable_on, enable_off, edge, threshold):
    """Mean of the instants at which one phase's enable rises and the other's falls."""
    on = [t for t in edges(time, enable_on, threshold, rising=True) if t > edge]
    off = [t for t in edges(time, enable_off, threshold, rising=False) if t > edge]
    if not on or not off:
        raise BenchError(f"the demodulator does not switch after {edge:.4g} s")
    return (on[0] + off[0]) / 2 - edge


# DAC levels

LEVEL = re.compile(r"^level (\w+) (high|low) (\S+)\s*$")


def dac_outputs(text):
    """{(code, state): differential DAC output in V} from the deck's echo lines."""
    found = {}
    for line in text.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            try:
                found[(match.group(1), match.group(2))] = float(match.group(3))
            except ValueError:
                raise BenchError(f"garbled level line: {line.strip()}") from None
    return found


def dac_figures(outputs, ratio, noise_v):
    """Levels in fF, as bench/trim.sp converts them, rounding unit and noise."""
    def level(code):
        key = str(code)
        if (key, "high") not in outputs or (key, "low") not in outputs:
            raise BenchError(f"no DAC output at code {key}")
        return -ratio * (outputs[(key, "high")] - outputs[(key, "low")]) / CARRIER

    result = {"level0_ff": level(0), "span_pos_ff": level(63), "span_neg_ff": level(0)}
    for bit in range(6):
        result[f"bit{bit}_ff"] = level(1 << bit) - level(0)
    result["rounding_ff"] = level("32r") - level(32)
    # a commutated noise voltage d moves the high and low states apart by 2 d
    result["dac_noise_af"] = abs(ratio) * 2 * noise_v / CARRIER * 1e3
    return result


# whole channel and model

def frames_mean(time, value, frames):
    return window_mean(time, value, FIRST_FRAME + FRAME * frames[0], FIRST_FRAME + FRAME * (frames[-1] + 1))


def step_height(time, value):
    """Filter output over the read frames less the baseline frames."""
    return frames_mean(time, value, READ_FRAMES) - frames_mean(time, value, BASE_FRAMES)


def checked_record(time, value, name):
    """A (time, value) record as arrays; empty, uneven, unordered or non-finite raises."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise BenchError(f"the {name} has {time.size} time points and {value.size} values")
    if time.size < 2:
        raise BenchError(f"the {name} is empty")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise BenchError(f"the {name} is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise BenchError(f"the {name}'s time runs backwards")
    return time, value


def run_difference(with_step, without_step):
    """(time, with - without): the run without the step interpolated linearly onto the
    time points of the run with it. Both must span the same time."""
    time, value = checked_record(*with_step, "run with the step")
    other_time, other_value = checked_record(*without_step, "run without the step")
    slack = 1e-9
    if abs(other_time[0] - time[0]) > slack or abs(other_time[-1] - time[-1]) > slack:
        raise BenchError(f"the runs span {time[0]:.4g} to {time[-1]:.4g} s and "
                         f"{other_time[0]:.4g} to {other_time[-1]:.4g} s")
    return time, value - numpy.interp(time, other_time, other_value)


def difference_height(time, value):
    """Mean of a difference of runs over the read frames. Before the step the two runs
    must agree; a difference there means that they did not start alike."""
    height = frames_mean(time, value, READ_FRAMES)
    if abs(height) < 1e-12:
        raise BenchError("the transistors show no step")
    before = [abs(v) for t, v in zip(time, value) if t <= STEP_AT]
    if not before:
        raise BenchError("the runs hold no point before the step")
    if max(before) > SAME_START * abs(height):
        raise BenchError(f"the runs differ by {max(before):.4g} before the step, against a step of {height:.4g}")
    return height


def agreement(difference, model):
    """(Dt, Dm, agreement_pct) from the transistors' difference of runs and the model's
    (time, filter output) record."""
    height_t = difference_height(*difference)
    height_m = step_height(*model)
    return height_t, height_m, 100 * abs(height_m - height_t) / abs(height_t)


def shape_difference(difference, model, height):
    """rms of the model's step response less the transistors' from the step to the end
    of the read frames, in % of |height|."""
    grid = numpy.arange(STEP_AT, FIRST_FRAME + FRAME * (READ_FRAMES[-1] + 1), 10e-9)
    transistor = numpy.interp(grid, *difference)
    time, value = model
    own = numpy.interp(grid, time, value) - frames_mean(time, value, BASE_FRAMES)
    return 100 * float(numpy.sqrt(numpy.mean((own - transistor) ** 2))) / abs(height)


def switch_tau(time, node):
    """Reset switch time constant from the node offset that the step leaves in its frame."""
    reference = window_mean(time, node, STEP_AT - 1.1e-6, STEP_AT - 0.75e-6)
    before = window_mean(time, node, STEP_AT + 4.9e-6, STEP_AT + 5.25e-6) - reference
    after = window_mean(time, node, STEP_AT + 6.9e-6, STEP_AT + 7.25e-6) - reference
    if abs(before) < 1e-5:
        raise BenchError(f"the step leaves {before * 1e3:.3g} mV on the node")
    ratio = min(abs(before / after) if after else 1e4, 1e4)
    if ratio <= 1:
        raise BenchError("the reset leaves the node offset")
    return SWITCH_WINDOW / math.log(ratio)


def pedestal_sum(time, value):
    """Per-mV filter output over 8 frames from a 1 mV sample at frame 12's release."""
    start = FIRST_FRAME + 12 * FRAME
    base = window_mean(time, value, start - 2 * FRAME, start)
    return sum(window_mean(time, value, start + k * FRAME, start + (k + 1) * FRAME) - base for k in range(8))


def welch(time, value, sample, segment, skip):
    """(frequency, one-sided power density) of a record from skip on, by Welch's
    method with Hann windows of segment points and half overlap."""
    data = numpy.array([v for t, v in zip(time, value) if t >= skip])
    if len(data) < 2 * segment:
        raise BenchError("the noise record is too short")
    window = numpy.hanning(segment)
    scale = 2 * sample / numpy.sum(window ** 2)
    spectra = []
    for first in range(0, len(data) - segment + 1, segment // 2):
        part = data[first:first + segment]
        spectra.append(numpy.abs(numpy.fft.rfft((part - part.mean()) * window)) ** 2 * scale)
    return numpy.fft.rfftfreq(segment, sample), numpy.mean(spectra, axis=0)


def noise_floor(time, value, sample, sensitivity):
    """(per capacitor, as an imbalance) noise floor in aF/rtHz from a mV record."""
    freq, density = welch(time, value, sample, NOISE_SEGMENT, NOISE_SKIP)
    band = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
    floor_mv = math.sqrt(float(numpy.mean(density[band])))
    bridge = floor_mv / abs(sensitivity) * 1e3
    return bridge / 4, bridge


# running

def kit_cells(names):
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", KIT_CELLS)
    with open(path) as handle:
        text = handle.read()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        blocks.setdefault(match.group(1), match.group(0))
    return [blocks[name] for name in names if name in blocks]


def clean_netlist(source, target):
    """The netlist with each subcircuit once, and the kit cells the channel adds."""
    with open(source) as handle:
        text = handle.read()
    seen = set()
    kept = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        name = match.group(1).lower()
        if name not in seen:
            seen.add(name)
            kept.append(match.group(0))
    if "kadsense" in seen:
        raise BenchError("the netlist holds the channel itself")
    kept += kit_cells([name for name in KIT_CELL_NAMES if name not in seen])
    with open(target, "w") as handle:
        handle.write("* listed cells, each once, and kit cells for the channel\n" + "\n".join(kept) + "\n")


def write_deck(template, target, tokens):
    with open(os.path.join(TEMPLATES, template)) as handle:
        text = handle.read()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"@\w+\[", "", text):
        raise BenchError(f"{template}: a token is left")
    with open(target, "w") as handle:
        handle.write(text)


def spice_init(folder):
    """ngspice's start-up file for this folder: one thread and the kit's OSDI models."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in sorted(os.listdir(osdi)) if name.endswith(".osdi")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(command, log, folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    return text


SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|^Undefined parameter|"
                         r"Unable to open input file|measure.*failed|^Too (few|many) parameters for subcircuit", re.IGNORECASE)


def ngspice(folder, deck):
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    text = run(["ngspice", "-b", deck], log, folder)
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise BenchError(f"{deck}: {line.strip()}")
    return text


# DAC levels: one transient under the running carrier, as bench/trim.sp reads the span.
# The carrier stands high at t = 0, so the transient starts from the operating point of a
# held reference, which settles by LEVEL_START. From then on each setting holds for one
# carrier period: the code changes 25 ns after the period's rising edge, and the DAC's
# output is averaged over the settled parts of the high and the low half-period.
LEVEL_START = 2e-6
LEVEL_PERIOD = 1e-6
LEVEL_CHANGE = 50e-9
LEVEL_EDGE = 1e-9
LEVEL_WINDOWS = (("high", 0.2e-6, 0.52e-6), ("low", 0.6e-6, 1.02e-6))


def level_settings():
    """(key, code, search) of each DAC setting, in the order of the level transient."""
    return [(str(code), code, False) for code in CODES] + [("32r", 32, True)]


def level_windows(index):
    """{state: (from, to)} of setting index's read windows, in s."""
    start = LEVEL_START + index * LEVEL_PERIOD
    return {state: (start + low, start + high) for state, low, high in LEVEL_WINDOWS}


def level_stop(count):
    return LEVEL_START + count * LEVEL_PERIOD + 50e-9


def level_pwl(values, high):
    """PWL points of a logic source that takes values[i] (0 or 1) in setting i."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            moment = LEVEL_START + index * LEVEL_PERIOD + LEVEL_CHANGE
            points += [(moment, values[index - 1]), (moment + LEVEL_EDGE, values[index])]
    return " ".join(f"{t:.6g} {float(high) * v:g}" for t, v in points)


def level_commands(high):
    """ngspice lines for the level transient; each level is echoed as 'level KEY STATE V'."""
    settings = level_settings()
    lines = ["reset"]
    sources = [(f"vt{bit}", [code >> bit & 1 for _, code, _ in settings]) for bit in range(6)]
    sources.append(("vse", [int(search) for _, _, search in settings]))
    lines += [f"alter @{name}[pwl] = [ {level_pwl(values, high)} ]" for name, values in sources]
    lines += ["save x1.dac_p x1.dac_n", f"tran 1n {level_stop(len(settings)):.6g}",
              "let lv = v(x1.dac_p) - v(x1.dac_n)"]
    for index, (key, _, _) in enumerate(settings):
        for state, (start, stop) in level_windows(index).items():
            name = f"lv_{key}_{state}"
            lines += [f"meas tran {name} avg lv from={start:.6g} to={stop:.6g}",
                      f"echo \"level {key} {state} $&{name}\""]
    return "\n".join(lines)


def blocks(folder, tokens, vdd):
    write_deck("blocks.sp", os.path.join(folder, "blocks.sp"),
               dict(tokens, VHI=f"{vdd:g}", LEVELS=level_commands(f"{vdd:g}")))
    log = ngspice(folder, "blocks.sp")

    table = columns(os.path.join(folder, "ac.txt"), complex_vectors=("gain", "node"))
    found = ac_figures(*need(table, "frequency", "gain", "node"), imbalance=1.0)

    vn = columns(os.path.join(folder, "noise.txt"))
    found["vn_nv"] = need(vn, "vn")[0][0] * 1e9
    ratio = need(columns(os.path.join(folder, "ratio.txt")), "ratio")[0][0]
    dac_noise = need(columns(os.path.join(folder, "dacnoise.txt")), "dacn")[0][0]
    found.update(dac_figures(dac_outputs(log), ratio, dac_noise))

    sensor = columns(os.path.join(folder, "step_sensor.txt"))
    time, outd, e1, e2 = need(sensor, "time", "outd", "e1", "e2")
    shapes = [edge_response(time, outd, edge) for edge in EDGE_TIMES]
    deficit = sum(shape[1] for shape in shapes) / len(shapes)
    rise = sum(shape[2] for shape in shapes) / len(shapes)
    delays = [switch_instant(time, e1, e2, EDGE_TIMES[0], vdd / 2),
              switch_instant(time, e2, e1, EDGE_TIMES[1], vdd / 2)]
    dac = columns(os.path.join(folder, "step_dac.txt"))
    dac_time, dac_out = need(dac, "time", "outd")
    dac_shapes = [edge_response(dac_time, dac_out, edge) for edge in EDGE_TIMES]
    dac_deficit = sum(shape[1] for shape in dac_shapes) / len(dac_shapes)
    per_ff = (shapes[0][0] - shapes[1][0]) / 2

    # The dc path peaks about 9 % near 40 kHz, so the model's flat gain is the 1 MHz
    # gain with the two poles taken out, not the peak.
    delay, slow, fast = fit_poles(deficit, rise)
    omega = 2 * math.pi * 1e6
    found["gain_mid"] = found["gain_1m"] * math.sqrt((1 + (omega * slow) ** 2) * (1 + (omega * fast) ** 2))
    found.update({
        "deficit_ns": deficit * 1e9, "rise_ns": rise * 1e9,
        "amp_delay_ns": delay * 1e9, "tau_slow_ns": slow * 1e9, "tau_fast_ns": fast * 1e9,
        "demod_delay_ns": sum(delays) / len(delays) * 1e9,
        "dac_delay_ns": (dac_deficit - deficit) * 1e9,
        "dac_step_level_ff": -(dac_shapes[0][0] - dac_shapes[1][0]) / 2 / per_ff,
    })
    return found


def filters(folder, tokens):
    write_deck("filter.sp", os.path.join(folder, "filter.sp"), tokens)
    ngspice(folder, "filter.sp")
    corners = []
    for state in ("low", "high"):
        table = columns(os.path.join(folder, f"filter_{state}.txt"))
        corners.append(filter_corner(*need(table, "frequency", "gain")) / 1e3)
    return corners


def channel(folder, tokens, name, step_level):
    """(time, filter output in mV, node) of one whole-channel run, deck and record named name."""
    write_deck("channel.sp", os.path.join(folder, f"{name}.sp"),
               dict(tokens, STEP_AT=f"{STEP_AT:.6g}", STEP_END=f"{STEP_AT + 100e-9:.6g}", STOP=f"{STOP:.6g}",
                    STEP_LEVEL=step_level, RECORD=f"{name}.txt"))
    ngspice(folder, f"{name}.sp")
    table = columns(os.path.join(folder, f"{name}.txt"))
    time, lpd, node = need(table, "time", "lpd", "node")
    return time, [v * 1e3 for v in lpd], node


def compile_model(folder, params_text):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(MODEL, folder)
    with open(os.path.join(folder, "kadsense_model_params.svh"), "w") as handle:
        handle.write(params_text)
    image = os.path.join(folder, "model_tb.vvp")
    run(["iverilog", "-g2012", "-o", image, os.path.join(folder, "kadsense_model.sv"),
         os.path.join(TEMPLATES, "model_tb.sv")], os.path.join(folder, "iverilog.log"), folder)
    return image


def run_model(folder, image, name, **plusargs):
    plusargs.setdefault("record", f"{name}.txt")
    args = [f"+{key}={value}" for key, value in plusargs.items()]
    run(["vvp", "-n", image] + args, os.path.join(folder, f"{name}.log"), folder)
    table = columns(os.path.join(folder, f"{name}.txt"))
    time, vfilt = need(table, "time", "vfilt")
    return [t * 1e-9 for t in time], vfilt


def main(argv):
    from model_params import render

    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not (folder and header and netlist):
            raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        cells = os.path.join(folder, "model_cells.spice")
        clean_netlist(netlist, cells)
        tokens = {"HEADER": header, "NETLIST": cells, "ROOT": ROOT, "DIR": folder}
        spice_init(folder)

        # The two channel runs go alongside the block decks, one ngspice thread each,
        # because the planted model fault reruns this bench alone in CI's fault stage.
        # plot_datasheet.py reads channel.txt, the run with the step.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            with_step = pool.submit(channel, folder, tokens, "channel", 1)
            without_step = pool.submit(channel, folder, tokens, "channel_off", 0)
            found = blocks(folder, tokens, vdd)
            corners = filters(folder, tokens)
            transistor_time, transistor_lp, node = with_step.result()
            rest_time, rest_lp, _ = without_step.result()
        found["filter_khz"] = sum(corners) / len(corners)
        found["ctot_ff"] = CARRIER * 1e3 / found["knode_mv_per_ff"]
        found["ktc_uv"] = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / (found["ctot_ff"] * 1e-15)) * 1e6

        difference = run_difference((transistor_time, transistor_lp), (rest_time, rest_lp))
        found["reset_tau_ns"] = switch_tau(transistor_time, node) * 1e9
        transistor_step = step_height(transistor_time, transistor_lp)
        found["sens_mv_per_ff"] = transistor_step / STEP_FF

        source = f"the model bench at {corner}, {folder}"
        image = compile_model(os.path.join(folder, "model"), render(found, source))
        common = dict(code=32, search=1, hold_on=1, step_ff=STEP_FF)
        model = run_model(os.path.join(folder, "model"), image, "step",
                          step_at_ns=f"{STEP_AT * 1e9:.1f}", stop_ns=f"{STOP * 1e9 + 1000:.1f}", sample_ns=10, **common)
        height_t, height_m, agree = agreement(difference, model)
        found["model_sens_mv_per_ff"] = height_m / STEP_FF
        found["shape_pct"] = shape_difference(difference, model, height_t)
        for hold_on, name in ((1, "hold"), (0, "low")):
            record = run_model(os.path.join(folder, "model"), image, f"pedestal_{name}", code=32, search=1,
                               hold_on=hold_on, ped_mv=1.0, ped_at_ns=96900, stop_ns=161000, sample_ns=10)
            found[f"model_resp_sum_{name}"] = pedestal_sum(*record)

        noise_image = compile_model(os.path.join(folder, "noise"), render(found, source, dt_ns=NOISE_DT_NS))
        record = run_model(os.path.join(folder, "noise"), noise_image, "record", code=32, search=1, hold_on=1,
                           noise=1, stop_ns=f"{NOISE_STOP_NS:.1f}", sample_ns=NOISE_SAMPLE_NS)
        per_capacitor, bridge = noise_floor(*record, NOISE_SAMPLE_NS * 1e-9, height_m / STEP_FF)
    except (BenchError, DataError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for value in corners:
        print(f"fc_khz = {value:.6g}")
    print(f"step_tran_mv = {height_t:.6g}")
    print(f"step_model_mv = {height_m:.6g}")
    print(f"agreement_pct = {agree:.4g}")
    print(f"cnoise_bridge_af = {bridge:.4g}")
    print(f"cnoise_af = {per_capacitor:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
