"""make noise-groups: the channel's .noise at tt by device group, input-referred.

bench/noise_groups.sp runs the noise bench's circuit (sensor, bench dc return,
channel at rest) on the schematic core, so that the devices keep their instance
paths, and writes ngspice's noise plot with each device's contribution at the
output. Each device goes to the group of the longest instance path that holds
it; the paths come from the netlists (the preamp's input pair and tail from
cir/preamp.spice, the blocks by their subcircuit names), and a device in no
group goes to "other". The groups' rss must equal ngspice's total within 1 % at
every frequency. Writes doc/noise_groups.rst.

    python3 scripts/noise_groups.py
"""

import math
import os
import subprocess
import sys
import textwrap

import spicenet
from configcopy import write_copy
from spicedata import DataError, columns, need

OUT = "build/noise_groups"
DOC = "doc/noise_groups.rst"
DECK = "bench/noise_groups.sp"
BENCH = "bench/smallsignal.inc"
CHANNEL = "cir/kadsense.spice"
CORE = "cir/core.spice"
PREAMP = "cir/preamp.spice"
FREQUENCIES = [1e3, 1e4, 1e5, 1e6]
TOLERANCE = 0.01
ONE_OVER_F = ("flicker", "1overf", "1/f")


class NoiseError(Exception):
    """A run failed, a file is missing or garbled, or the groups do not add up."""


def read_raw(path):
    """(names, points) of an ascii ngspice raw file of real vectors; names may repeat."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    head, found, body = text.partition("Values:\n")
    variables = head.partition("Variables:\n")[2]
    if not found or not variables:
        raise NoiseError(f"{path}: no variables or values")
    if "Flags: real" not in head:
        raise NoiseError(f"{path}: not a real-valued plot")
    names = []
    for line in variables.splitlines():
        fields = line.strip("\n").split("\t")
        if len(fields) < 4 or not fields[1].strip().isdigit() or int(fields[1]) != len(names):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2])
    tokens = body.split()
    width = len(names) + 1
    if not names or not tokens or len(tokens) % width:
        raise NoiseError(f"{path}: {len(tokens)} values for {len(names)} vectors")
    points = []
    for start in range(0, len(tokens), width):
        if tokens[start] != str(len(points)):
            raise NoiseError(f"{path}: point {len(points)} is numbered {tokens[start]!r}")
        try:
            values = [float(token) for token in tokens[start + 1:start + width]]
        except ValueError:
            raise NoiseError(f"{path}: point {len(points)} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path}: point {len(points)} holds a value that is not finite")
        points.append(values)
    return names, points


def devices(names):
    """{device: (index of its total, [indices of its sources])} from the noise plot's names.

    A device's total is onoise_<device>; its sources are onoise_<device>_<source>
    (PSP lists flicker twice, under one name).
    """
    plain = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    unique = set(plain)
    totals = [name for name in dict.fromkeys(plain)
              if not any(name.startswith(other + "_") for other in unique if other != name)]
    found = {}
    for name in totals:
        if names.count(name) != 1:
            raise NoiseError(f"the noise plot holds {name} {names.count(name)} times")
        sources = [index for index, other in enumerate(names) if other.startswith(name + "_")]
        found[name[len("onoise_"):]] = (names.index(name), sources)
    if not found:
        raise NoiseError("the noise plot holds no device contribution")
    return found


def instance_path(device):
    """x1.xcore.xpre.xm1.nsg13_lv_nmos from ngspice's n.x1.xcore.xpre.xm1.nsg13_lv_nmos."""
    parts = device.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts)


def group_of(path, groups):
    """The name of the group whose longest prefix holds path, or "other"."""
    best, length = "other", 0
    for name, prefixes in groups:
        for prefix in prefixes:
            if (path == prefix or path.startswith(prefix + ".")) and len(prefix) > length:
                best, length = name, len(prefix)
    return best


def read(path):
    with open(path) as handle:
        return handle.read()


def group_prefixes():
    """(group, [instance path prefixes]) in the order of the record."""
    bench, channel, core, preamp = (read(path) for path in (BENCH, CHANNEL, CORE, PREAMP))
    top, _ = spicenet.instance_of(bench, None, "kadsense")
    ret, _ = spicenet.instance_of(bench, None, "dcreturn")
    block = {model: f"{top}.{spicenet.instance_of(channel, 'kadsense', model)[0]}".lower()
             for model in ("core", "dda_out", "dda_fb", "trim_dac", "bias")}
    pre = f"{block['core']}.{spicenet.instance_of(core, 'core', 'preamp')[0]}".lower()
    dda_in = f"{block['core']}.{spicenet.instance_of(core, 'core', 'dda_in')[0]}".lower()
    pair, tail = spicenet.pair_and_tail(preamp)
    return [
        ("input pair", [f"{pre}.{inst['name']}".lower() for inst in pair]),
        ("preamp loads and bleed", [pre]),
        ("preamp tail", [f"{pre}.{inst['name']}".lower() for inst in tail]),
        ("DDA (dda_in, dda_out)", [dda_in, block["dda_out"]]),
        ("divider and dc path (dda_fb)", [block["dda_fb"]]),
        ("DAC (trim_dac)", [block["trim_dac"]]),
        ("bias", [block["bias"]]),
        ("bench return (dcreturn)", [ret.lower()]),
    ]


def breakdown(names, points, gains, groups):
    """Per frequency: {group: [power, 1/f power]} input-referred in V^2/Hz, the total, and other's devices."""
    found = devices(names)
    total_index = names.index("onoise_spectrum") if "onoise_spectrum" in names else None
    if total_index is None:
        raise NoiseError("the noise plot holds no onoise_spectrum")
    order = [name for name, _ in groups] + ["other"]
    results = []
    others = {}
    for point, gain in zip(points, gains):
        if gain <= 0:
            raise NoiseError(f"gain {gain:g} at {point[0]:g} Hz")
        power = {name: [0.0, 0.0] for name in order}
        for device, (index, sources) in found.items():
            path = instance_path(device)
            group = group_of(path, groups)
            value = (point[index] / gain) ** 2
            flicker = sum((point[source] / gain) ** 2 for source in sources
                          if any(word in names[source][len("onoise_") + len(device) + 1:] for word in ONE_OVER_F))
            power[group][0] += value
            power[group][1] += flicker
            if group == "other":
                others.setdefault(path, []).append(value)
        total = (point[total_index] / gain) ** 2
        summed = sum(entry[0] for entry in power.values())
        if total <= 0 or abs(math.sqrt(summed / total) - 1) > TOLERANCE:
            raise NoiseError(f"at {point[0]:g} Hz the groups' rss is {math.sqrt(summed) * 1e9:.4g} nV/rtHz "
                             f"against ngspice's total {math.sqrt(total) * 1e9:.4g} nV/rtHz")
        results.append({"frequency": point[0], "total": total, "groups": power})
    return results, others


def at_frequency(results, frequency):
    for result in results:
        if abs(result["frequency"] / frequency - 1) < 1e-3:
            return result
    raise NoiseError(f"the noise plot has no point at {frequency:g} Hz")


def run():
    write_copy(os.path.join(OUT, "noise_groups.toml"),
               f'\n[[bench]]\nname = "noise_groups"\ndeck = "{DECK}"\npost = "python3 scripts/nodecheck.py"\n')
    folder = os.path.join(OUT, "run")
    command = ["signoff", "sim", os.path.join(OUT, "noise_groups.toml"), "noise_groups", "--corner", "tt",
               "--schematic", "--out", folder]
    print("noise-groups: " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(OUT, "signoff.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise NoiseError(f"signoff sim exited {done.returncode} (see {OUT}/signoff.log)")
    return os.path.join(folder, "spec", "noise_groups", "tt")


def gains_at(path, frequencies):
    try:
        table = columns(path)
        scale, gain = need(table, "frequency", "gain", path=path)
    except DataError as error:
        raise NoiseError(str(error)) from None
    if len(scale) != len(frequencies) or any(abs(a / b - 1) > 1e-6 for a, b in zip(scale, frequencies)):
        raise NoiseError(f"{path}: the ac points do not match the noise points")
    return gain


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        groups = group_prefixes()
        folder = run()
        names, points = read_raw(os.path.join(folder, "noise_devices.raw"))
        if names[0] != "frequency":
            raise NoiseError("the noise plot's scale is not frequency")
        gains = gains_at(os.path.join(folder, "gain.txt"), [point[0] for point in points])
        results, others = breakdown(names, points, gains, groups)
        for frequency in FREQUENCIES:
            at_frequency(results, frequency)
    except (NoiseError, spicenet.NetlistError, OSError) as error:
        print(f"noise-groups: {error}", file=sys.stderr)
        return 1
    write(results, others, groups, folder)
    at = at_frequency(results, 1e6)
    print(f"noise-groups: {math.sqrt(at['total']) * 1e9:.2f} nV/rtHz at 1 MHz; wrote {DOC}")
    return 0


def nv(power):
    return math.sqrt(power) * 1e9


def figure(value):
    """Three significant figures without an exponent from 0.001 up."""
    if value >= 100:
        return f"{value:.0f}"
    if value >= 0.001:
        return f"{value:.3g}"
    return f"{value:.1e}"


def paragraph(text):
    return textwrap.wrap(text, 84, break_on_hyphens=False) + [""]


def write(results, others, groups, folder):
    order = [name for name, _ in groups] + ["other"]
    top = at_frequency(results, 1e6)
    low = [at_frequency(results, frequency) for frequency in FREQUENCIES[:-1]]
    lines = ["Noise by device group", "=====================", ""]
    lines += paragraph(
        "Generated by ``make noise-groups`` (scripts/noise_groups.py); do not edit. One run of "
        f"bench noise_groups at tt on the schematic core (``--schematic``), in {folder}/. The "
        "circuit is bench noise's: the sensor, the bench's 1 GOhm dc return and the channel at rest. "
        "The schematic core keeps the instance paths, which the extracted core flattens.")
    lines += paragraph(
        "ngspice's .noise lists each device's contribution at the DDA output, and for each of the "
        "kit's PSP devices also its sources (flicker, listed twice, channel thermal idid, induced "
        "gate igig, gate and junction currents, resistances). Each device's total is divided by the "
        "gain from the sense nodes at that frequency, so every figure is input-referred and "
        "differential at the sense nodes like the noise row. A device goes to the group of the "
        "longest instance path that holds it; the input pair and the tail are read from the "
        "preamp's schematic. The 1/f column is the flicker sources' share of the group's own power. "
        f"The groups' rss equals ngspice's total within {100 * TOLERANCE:g} % at every point, or the "
        "script fails.")
    lines += ["At 1 MHz", "--------", "",
              "============================== ============ ========= =========",
              "Group                          nV/rtHz      % power   1/f %",
              "============================== ============ ========= ========="]
    for name in order:
        power, flicker = top["groups"][name]
        share = f"{100 * flicker / power:.0f}" if power > 0 else ".."
        lines.append(f"{name:<30} {figure(nv(power)):<12} {100 * power / top['total']:<9.1f} {share}")
    summed = sum(entry[0] for entry in top["groups"].values())
    lines += [f"{'rss of the groups':<30} {nv(summed):<12.4g} {100 * summed / top['total']:<9.1f} ..",
              f"{'total, ngspice':<30} {nv(top['total']):<12.4g} {100.0:<9.1f} ..",
              "============================== ============ ========= =========", ""]

    rule = "============================== " + " ".join(["============ ====="] * 3)
    lines += ["Below 1 MHz", "-----------", "", rule,
              f"{'Group':<30} " + " ".join(f"{label + ' (nV)':<12} {'%':<5}" for label in ("1 kHz", "10 kHz", "100 kHz")),
              rule]
    for name in order + ["total"]:
        cells = []
        for result in low:
            power = result["total"] if name == "total" else result["groups"][name][0]
            cells.append(f"{figure(nv(power)):<12} {100 * power / result['total']:<5.1f}")
        lines.append(f"{'total, ngspice' if name == 'total' else name:<30} " + " ".join(cells))
    lines += [rule, "", "nV/rtHz input-referred, % of the total noise power at that frequency.", ""]

    first = max(order, key=lambda name: low[0]["groups"][name][0])
    second = max(order, key=lambda name: low[1]["groups"][name][0])
    share = [100 * result["groups"][first][0] / result["total"] for result in low]
    rise = (f"The rise of the input-referred noise below 1 MHz comes from the {first}: "
            f"{share[0]:.0f} % of the power at 1 kHz ({figure(nv(low[0]['groups'][first][0]))} of "
            f"{figure(nv(low[0]['total']))} nV/rtHz) and {share[1]:.0f} % at 10 kHz")
    rise += "." if second == first else f", where the {second} leads."
    lines += paragraph(rise)

    lines += ["Devices in other", "----------------", ""]
    lines += paragraph(f"{len(others)} devices match no group; by block, with their sum at 1 MHz:")
    blocks = {}
    for path, values in others.items():
        parts = path.split(".")
        key = ".".join(parts[:2]) if len(parts) > 2 else path
        blocks.setdefault(key, []).append(path)
    index = results.index(top)
    for key in sorted(blocks, key=lambda key: -sum(others[path][index] for path in blocks[key])):
        paths = sorted(blocks[key])
        power = sum(others[path][index] for path in paths)
        inner = ", ".join(path[len(key) + 1:] or path for path in paths)
        lines += textwrap.wrap(f"* {key} ({len(paths)}, {figure(nv(power))} nV/rtHz): {inner}", 84,
                               subsequent_indent="  ", break_on_hyphens=False)
    lines.append("")
    with open(DOC, "w") as handle:
        handle.write("\n".join(line.rstrip() for line in lines))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
