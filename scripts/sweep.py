"""make sweep: input pair width against capacitance-referred noise on the loaded preamp.

For each width the preamp's input pair is rewritten (w, and ng at the design's
own finger width; nothing else) into build/sweep/, a copy of the channel's
configuration points at it, and bench sweep runs at tt, ss_cold and ff_hot
through the whole small-signal channel on the schematic, at the design's tail
current. The capacitance noise is the input-referred noise times the node's
whole capacitance over the 1.2 V carrier, so it counts the Miller capacitance of
the loaded pair as well as its Cgs. The chosen width is the one of least
capacitance noise at tt among the widths whose noise keeps LIMIT_NV or less at
every corner. Writes doc/input_sweep.rst and doc/input_sweep.png.

    python3 scripts/sweep.py [-j CORES]
"""

import math
import os
import re
import shutil
import subprocess
import sys
import textwrap

import spicenet
from configcopy import jobs, write_copy

WIDTHS_UM = list(range(10, 61, 5)) + [80, 120]
CORNERS = ["tt", "ss_cold", "ff_hot"]
LIMIT_NV = 16.0
NEAR = 0.05   # the design's capacitance noise within 5 % of the least
EXTERNAL_FF = 145.0   # sensor 40 fF, interconnect 100 fF, estimated wire 5 fF
PREAMP = "cir/preamp.spice"
DECK = "bench/sweep.sp"
HIERARCHY = ("bench/smallsignal.inc", "cir/kadsense.spice", "cir/core.spice")
OUT = "build/sweep"
DOC = "doc/input_sweep.rst"
PLOT = "doc/input_sweep.png"
CORNER_FIGURES = ("ctot_ff", "vn_nv")
TT_FIGURES = ("ctot_ff", "vn_nv", "cn_af", "cgs_ff", "cgd_ff", "cgb_ff", "miller", "cin_op_ff")


class SweepError(Exception):
    """A run failed, printed no figure or a garbled one, or no width qualifies."""


def figures(text, names=TT_FIGURES):
    """The last value printed under each name in a run log."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (.*?)\s*$", text, re.MULTILINE)
        if not values:
            raise SweepError(f"the run printed no {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise SweepError(f"the run printed {name} = {values[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise SweepError(f"the run printed {name} = {values[-1]}")
        found[name] = value
    return found


def qualifies(row):
    return all(row["vn_nv"][corner] <= LIMIT_NV for corner in CORNERS)


def select(rows):
    """The row of least capacitance noise at tt among those within the noise limit at every corner."""
    within = [row for row in rows if qualifies(row)]
    if not within:
        raise SweepError(f"no width keeps {LIMIT_NV:g} nV/rtHz or less at every corner")
    return min(within, key=lambda row: (row["cn_af"], row["width"]))


def deck(template, preamp_text):
    """The sweep deck with the input device on sp and its nets filled in."""
    pair, _ = spicenet.pair_and_tail(preamp_text)
    texts = []
    for path in HIERARCHY:
        with open(path) as handle:
            texts.append(handle.read())
    chain = spicenet.preamp_chain(*texts, preamp_text)
    ports = chain[-1][2]
    device = next(inst for inst in pair if inst["nodes"][1] == ports[0])
    inside = ".".join(level[0] for level in chain).lower()
    # the kit's MOS subcircuit holds its PSP device as N<model>
    fills = {
        "PAIR_DEVICE": f"n.{inside}.{device['name'].lower()}.n{device['model']}",
        "PAIR_DRAIN": spicenet.net_path(device["nodes"][0], chain),
        "PAIR_GATE": spicenet.net_path(device["nodes"][1], chain),
        "PAIR_SOURCE": spicenet.net_path(device["nodes"][2], chain),
    }
    for token, value in fills.items():
        if token not in template:
            raise SweepError(f"{DECK} holds no {token}")
        template = template.replace(token, value)
    return template


def run_width(width, preamp_text, deck_text, cores):
    folder = os.path.join(OUT, f"w{width:g}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    netlist = os.path.join(folder, "preamp.spice")
    with open(netlist, "w") as handle:
        handle.write(spicenet.with_pair_width(preamp_text, width))
    bench = os.path.join(folder, "sweep.sp")
    with open(bench, "w") as handle:
        handle.write(deck_text)
    extra = f'\n[[bench]]\nname = "sweep"\ndeck = "{bench}"\npost = "python3 scripts/nodecheck.py"\n'
    try:
        config = write_copy(os.path.join(folder, "sweep.toml"), extra,
                            {f'schematic = "{PREAMP}"': f'schematic = "{netlist}"'})
    except ValueError as error:
        raise SweepError(str(error)) from None
    command = ["signoff", "sim", config, "sweep", "--corner", ",".join(CORNERS), "--schematic",
               "-j", str(cores), "--out", os.path.join(folder, "run")]
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(folder, "signoff.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        read_width(width)   # names the corner that failed, if its log says so
        raise SweepError(f"width {width:g} um: signoff sim exited {done.returncode} (see {folder}/signoff.log)")
    return read_width(width)


def read_width(width):
    """A width's figures from the run logs of its corners."""
    folder = os.path.join(OUT, f"w{width:g}")
    found = {}
    for corner in CORNERS:
        log = os.path.join(folder, "run", "spec", "sweep", corner, "run.log")
        try:
            with open(log) as handle:
                text = handle.read()
        except OSError:
            raise SweepError(f"width {width:g} um, {corner}: no run log (see {folder}/signoff.log)") from None
        try:
            found[corner] = figures(text, TT_FIGURES if corner == "tt" else CORNER_FIGURES)
        except SweepError as error:
            raise SweepError(f"width {width:g} um, {corner}: {error}") from None
    row = dict(found["tt"])
    row["vn_nv"] = {corner: found[corner]["vn_nv"] for corner in CORNERS}
    return row


def main(argv):
    cores = jobs(argv)
    if cores is None:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(PREAMP) as handle:
            preamp_text = handle.read()
        with open(DECK) as handle:
            template = handle.read()
        design, finger = spicenet.pair_geometry(preamp_text)
        deck_text = deck(template, preamp_text)
        widths = sorted(set(WIDTHS_UM + [design]))
        print(f"sweep: {len(widths)} widths at {finger:g} um a finger, corners {', '.join(CORNERS)}, "
              f"schematic; design {design:g} um", flush=True)
        rows = []
        failed = []
        for width in widths:
            try:
                row = run_width(width, preamp_text, deck_text, cores)
            except SweepError as error:
                failed.append((width, str(error)))
                print(f"sweep: {error}", file=sys.stderr, flush=True)
                continue
            row["width"] = width
            row["fingers"] = spicenet.fingers_for(width, finger)
            row["cin_ff"] = row["ctot_ff"] - EXTERNAL_FF
            rows.append(row)
            noise = ", ".join(f"{row['vn_nv'][corner]:.2f}" for corner in CORNERS)
            print(f"w = {width:g} um: Ctot {row['ctot_ff']:.0f} fF, input {row['cin_ff']:.0f} fF, "
                  f"{noise} nV/rtHz, {row['cn_af']:.5f} aF/rtHz", flush=True)
        if not any(row["width"] == design for row in rows):
            raise SweepError(f"the design's width {design:g} um gave no figures")
        best = select(rows)
    except (SweepError, spicenet.NetlistError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    at_design = next(row for row in rows if row["width"] == design)
    write_table(rows, design, finger, best, failed)
    plot(rows, design, best)
    print(f"sweep: least capacitance noise within {LIMIT_NV:g} nV/rtHz at {best['width']:g} um; "
          f"design {design:g} um, {100 * (at_design['cn_af'] / best['cn_af'] - 1):+.1f} %")
    print(f"sweep: wrote {DOC} and {PLOT}")
    if failed:
        print(f"sweep: {len(failed)} of {len(widths)} widths gave no figures; they are listed in {DOC}",
              file=sys.stderr)
        return 1
    return 0


def failure_lines(failed):
    """The record's lines for widths whose runs gave no figures."""
    if not failed:
        return []
    lines = paragraph(f"{len(failed)} width{'s' if len(failed) > 1 else ''} gave no figures and "
                      f"{'are' if len(failed) > 1 else 'is'} left out of the table, the rule and the plot:")
    for width, message in failed:
        lines += textwrap.wrap(f"* {width:g} um: {message}", 84, subsequent_indent="  ",
                               break_on_hyphens=False)
    return lines + [""]


def verdicts(rows, design, best):
    """Sentences on the rule's width against the design's."""
    at = next(row for row in rows if row["width"] == design)
    excess = at["cn_af"] / best["cn_af"] - 1
    if best["width"] == design:
        first = f"The rule picks {best['width']:g} um, the design's own width."
    else:
        first = (f"The rule picks {best['width']:g} um, which does not agree with the design's {design:g} um "
                 f"({'within' if qualifies(at) else 'beyond'} the noise limit).")
    second = (f"The design's capacitance noise is {100 * excess:.1f} % above the rule's width's, "
              f"{'within' if excess <= NEAR else 'beyond'} {100 * NEAR:g} %.")
    unbounded = min(rows, key=lambda row: (row["cn_af"], row["width"]))
    if unbounded is not best:
        second += (f" Without the noise limit the least capacitance noise would be at "
                   f"{unbounded['width']:g} um ({unbounded['cn_af']:.5f} aF/rtHz).")
    return first, second


def paragraph(text):
    return textwrap.wrap(text, 84, break_on_hyphens=False) + [""]


def write_table(rows, design, finger, best, failed=()):
    at = next(row for row in rows if row["width"] == design)
    first, second = verdicts(rows, design, best)
    gate = at["cgs_ff"] + at["cgd_ff"]
    picked = best["cgs_ff"] + best["cgd_ff"]
    lines = ["Input pair width sweep", "======================", ""]
    lines += paragraph(
        f"Generated by ``make sweep`` (scripts/sweep.py); do not edit. Runs of bench sweep on the "
        f"schematic (``--schematic``) at {', '.join(CORNERS)}, one ``signoff sim`` a width, in build/sweep/.")
    lines += paragraph(
        f"The preamp's input pair is rewritten at each width, w and ng only, at the design's {finger:g} um "
        "a finger; the tail current and every other device are the design's. The node capacitance Ctot "
        "comes from the ac gain from the carriers to the nodes at 1 MHz, so it holds the loaded pair's "
        f"Miller capacitance; the input capacitance is Ctot less the {EXTERNAL_FF:g} fF of sensor, "
        "interconnect and estimated wiring. The noise is the .noise estimate at 1 MHz, input-referred and "
        "differential at the sense nodes; the capacitance noise is the noise at tt times Ctot over the "
        "1.2 V carrier. The deck puts a 1 TOhm shunt on every node, without which the schematic misses "
        "its operating point at ss_cold from some starts.")
    lines += paragraph(
        f"The rule: among the widths whose noise is {LIMIT_NV:g} nV/rtHz or less at every corner, the one "
        f"of least capacitance noise at tt. {first} {second}")
    lines += [
        ".. image:: input_sweep.png",
        "",
    ]
    lines += paragraph(
        "In the plot, hollow points are widths over the noise limit, and the gray dashed line is the "
        f"input capacitance against the {EXTERNAL_FF:g} fF of sensor and wiring (right scale).")
    lines += [
        "====== === ========= ========== ======= ======= ======= ============ =========",
        "W (um) ng  Ctot (fF) input (fF) tt (nV) ss_cold ff_hot  Cn (aF/rtHz) mark",
        "====== === ========= ========== ======= ======= ======= ============ =========",
    ]
    for row in rows:
        marks = [word for word, hit in (("rule", row is best), ("design", row["width"] == design),
                                        ("over", not qualifies(row))) if hit]
        noise = " ".join(f"{row['vn_nv'][corner]:<7.2f}" for corner in CORNERS)
        lines.append(f"{row['width']:<6g} {row['fingers']:<3d} {row['ctot_ff']:<9.0f} {row['cin_ff']:<10.0f} "
                     f"{noise} {row['cn_af']:<12.5f} {', '.join(marks) or '..'}")
    lines += [
        "====== === ========= ========== ======= ======= ======= ============ =========",
        "",
        f"Noise columns in nV/rtHz. \"over\" marks a width above {LIMIT_NV:g} nV/rtHz at some corner.",
        "",
    ]
    lines += failure_lines(failed)
    lines += [
        "Gate capacitance at the design's width",
        "--------------------------------------",
        "",
    ]
    lines += paragraph(
        f"The operating point of the input device on sp at {design:g} um, tt, from the kit's PSP model: "
        "its intrinsic cgs, cgd and cgb with the overlaps cgsol and cgdol. The Miller-free gate "
        "capacitance is Cgs plus Cgd. The Miller-loaded input capacitance weights each capacitance by "
        f"the ac voltage across it at 1 MHz (the drain swings {at['miller'] - 1:.2f} times the gate, in "
        f"antiphase) and adds Cgb. Ctot less {EXTERNAL_FF:g} fF is its measured counterpart and differs "
        f"from it by {at['cin_ff'] - at['cin_op_ff']:+.1f} fF.")
    lines += [
        "================================== ========== =================",
        f"Quantity                           fF         to {EXTERNAL_FF:g} fF",
        "================================== ========== =================",
    ]
    for label, value in (("Cgs (intrinsic and overlap)", at["cgs_ff"]),
                         ("Cgd (intrinsic and overlap)", at["cgd_ff"]),
                         ("Cgb (intrinsic)", at["cgb_ff"]),
                         ("gate, Cgs + Cgd (Miller-free)", gate),
                         ("input, Miller-loaded", at["cin_op_ff"]),
                         (f"input, Ctot less {EXTERNAL_FF:g} fF", at["cin_ff"]),
                         ("node, Ctot", at["ctot_ff"])):
        lines.append(f"{label:<34} {value:<10.1f} {value / EXTERNAL_FF:.2f}")
    lines += ["================================== ========== =================", ""]
    lines += paragraph(
        "The capacitance matching equation of Wu, Fedder and Carley (\"A Low-Noise Low-Offset Capacitive "
        "Sensing Amplifier for a 50-ug/rtHz Monolithic CMOS MEMS Accelerometer\", Section II) puts the "
        "optimum gate capacitance at the sensor and interconnect capacitance when the pair's 1/f noise "
        "dominates, and at a third of it for a long-channel pair dominated by thermal noise: between "
        f"{EXTERNAL_FF / 3:.0f} and {EXTERNAL_FF:g} fF here. The design's pair has {gate:.0f} fF "
        f"({gate / EXTERNAL_FF:.2f} times), the rule's {best['width']:g} um {picked:.0f} fF "
        f"({picked / EXTERNAL_FF:.2f} times).")
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines[:-1]) + "\n")


def plot(rows, design, best):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [row["width"] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    top.plot(widths, [row["cn_af"] * 1e3 for row in rows], "-", color="tab:blue", linewidth=1)
    for row in rows:
        top.plot([row["width"]], [row["cn_af"] * 1e3], "o", color="tab:blue", markersize=4,
                 markerfacecolor="tab:blue" if qualifies(row) else "white")
    top.plot([best["width"]], [best["cn_af"] * 1e3], "o", markersize=12, markerfacecolor="none", color="tab:red",
             label=f"rule, {best['width']:g} um")
    top.axvline(design, color="tab:green", linestyle=":", linewidth=1.2, label=f"design, {design:g} um")
    top.set_ylabel("Cn at tt (zF/rtHz)")
    side = top.twinx()
    side.plot(widths, [row["cin_ff"] for row in rows], "s--", color="tab:gray", markersize=2, linewidth=0.8)
    side.axhline(EXTERNAL_FF, color="tab:gray", linewidth=0.6)
    side.set_ylabel("input (fF)", color="tab:gray")
    top.legend(loc="upper center", fontsize=7)
    top.grid(True, linewidth=0.3)
    for corner, color in zip(CORNERS, ("tab:blue", "tab:purple", "tab:orange")):
        bottom.plot(widths, [row["vn_nv"][corner] for row in rows], ".-", color=color, linewidth=1, label=corner)
    bottom.axhline(LIMIT_NV, color="tab:red", linewidth=0.8)
    bottom.axvline(design, color="tab:green", linestyle=":", linewidth=1.2)
    bottom.axvline(best["width"], color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_xlabel("input pair width (um), schematic, bench sweep")
    bottom.set_ylabel("noise at 1 MHz (nV/rtHz)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"make sweep, schematic, {', '.join(CORNERS)} (build/sweep/)", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
