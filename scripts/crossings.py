"""make crossings: each block's shortest bench at the crossings of the specification's ranges.

The crossings are slow at 1.08 V and 85 C, fast at 1.08 V and 85 C, fast at
1.32 V and -20 C, and typical devices with the passives at wcs and at bcs. The
last two need corners of their own, so they go in a copy of the channel's
configuration under build/crossings/, which CI never runs. signoff sim judges
each row, and its row lines are recorded in doc/crossings.rst, misses too. Rows
under mismatch are left out here; they run at tt in CI. The gain of bench ac is
also taken at tt and 27 C at 1.08, 1.2 and 1.32 V, because the preamp's load
current is the tail's less the bleed's and follows the tail's Vds. A run that
gives no value fails the script once the record is written.

    python3 scripts/crossings.py [-j CORES]
"""

import math
import os
import re
import subprocess
import sys

from configcopy import jobs, write_copy

OUT = "build/crossings"
DOC = "doc/crossings.rst"

# block: its shortest bench
BENCHES = {
    "reset_sw, preamp, bias": "drift",
    "core, dda_out, dda_fb": "ac",
    "loops": "stab",
    "dda_out common mode": "outcm",
    "trim_dac": "trim",
    "demod": "filter",
    "comparator": "comparator",
    "input-referred noise": "noise",
    "tails and preamp pair's Vds": "headroom",
    "pbias start-up": "startup",
}

CROSSINGS = [
    ("ss, 1.08 V, 85 C", "ss_cold", ["--at", "temp=85"]),
    ("ff, 1.08 V, 85 C", "ff_hot", ["--at", "vdd=1.08"]),
    ("ff, 1.32 V, -20 C", "ff_hot", ["--at", "temp=-20"]),
    ("tt, passives wcs", "tt_wcs", []),
    ("tt, passives bcs", "tt_bcs", []),
]

EXTRA_CORNERS = """
# corners of make crossings only
[[corner]]
name = "tt_wcs"
process = "tt"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "tt_bcs"
process = "tt"
vdd = 1.2
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

GAIN_VDD = [1.08, 1.2, 1.32]
GAIN = re.compile(r"^gain_db = (\S+)\s*$", re.MULTILINE)

ROW = re.compile(r"^row (\S+), (.*?): (.*) at \S+.*$")


def row_lines(text):
    """(row, verdict, value) for each row line that signoff sim printed."""
    found = []
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            found.append(match.groups())
        elif line.startswith("row "):
            found.append((line.split(",")[0][4:], "unread", line))
    return found


def gain_db(path):
    """The last gain_db that a run log of bench ac printed, or None."""
    try:
        with open(path) as handle:
            values = GAIN.findall(handle.read())
    except OSError:
        return None
    try:
        value = float(values[-1]) if values else None
    except ValueError:
        return None
    return value if value is not None and math.isfinite(value) else None


def supply_gains(copy, cores):
    """[(vdd, gain in dB or None)] of bench ac at tt, 27 C."""
    folder = os.path.join(OUT, "gain_vdd")
    command = ["signoff", "sim", copy, "ac", "--corner", "tt", "--at", "vdd=" + ",".join(f"{v:g}" for v in GAIN_VDD),
               "--out", folder, "-j", str(cores)]
    print("crossings: gain at tt, " + ", ".join(f"{v:g}" for v in GAIN_VDD) + " V", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(folder + ".log", "w") as handle:
        handle.write(done.stdout + done.stderr)
    return [(vdd, gain_db(os.path.join(folder, "spec", "ac", f"tt_vdd_{vdd:g}", "run.log"))) for vdd in GAIN_VDD]


def main(argv):
    cores = jobs(argv)
    if cores is None:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    copy = write_copy(os.path.join(OUT, "crossings.toml"), EXTRA_CORNERS)

    benches = sorted(set(BENCHES.values()), key=list(BENCHES.values()).index)
    sections = []
    misses = 0
    unmeasured = 0
    for label, corner, extra in CROSSINGS:
        folder = os.path.join(OUT, corner + "_" + "_".join(extra).replace("=", "").replace("-", "m"))
        command = ["signoff", "sim", copy, *benches, "--corner", corner, *extra, "--samples", "0", "--out", folder,
                   "-j", str(cores)]
        print(f"crossings: {label}", flush=True)
        done = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
        text = done.stdout + done.stderr
        with open(folder + ".log", "w") as handle:
            handle.write(text)
        rows = row_lines(text)
        if not rows:
            rows = [("(none)", "no row was judged", f"signoff sim exited {done.returncode}")]
        for row in rows:
            if not row[1].startswith("met"):
                misses += 1
            if not row[1].startswith(("met", "missed")):
                unmeasured += 1
        voided = [line for line in text.splitlines() if "exited with" in line or "error" in line.lower()]
        sections.append((label, corner, extra, rows, voided))

    gains = supply_gains(copy, cores)
    unmeasured += sum(gain is None for _, gain in gains)
    write(sections, benches, gains)
    print(f"crossings: {misses} rows not met; wrote {DOC}")
    if unmeasured:
        print(f"crossings: {unmeasured} rows or gains gave no value", file=sys.stderr)
        return 1
    return 0


def spread_db(gains):
    """Largest less least gain, or None when a gain is missing."""
    values = [gain for _, gain in gains]
    if not values or any(value is None for value in values):
        return None
    return max(values) - min(values)


def write(sections, benches, gains):
    lines = [
        "Crossings",
        "=========",
        "",
        "Generated by ``make crossings`` (scripts/crossings.py): the benches "
        + ", ".join(benches) + " with the core extracted,",
        "one ``signoff sim`` a crossing, with the rows judged by it. Logs are in build/crossings/.",
        "The verdicts are quoted as signoff sim prints them; in these runs the core is its extraction",
        "and every other block its schematic (bench drift takes the preamp's schematic).",
        "",
    ]
    for label, corner, extra, rows, voided in sections:
        title = f"{label} (corner {corner}{', ' + ' '.join(extra) if extra else ''})"
        lines += [title, "-" * len(title), "", "=================== ======================== ==================",
                  "Row                 Verdict                  Value", "=================== ======================== =================="]
        for name, verdict, value in rows:
            lines.append(f"{name:<19} {verdict:<24} {value}")
        lines += ["=================== ======================== ==================", ""]
        for line in voided:
            lines.append(f"* {line.strip()}")
        if voided:
            lines.append("")
    spread = spread_db(gains)
    title = "Gain against the supply (tt, 27 C)"
    lines += [title, "-" * len(title), "",
              "Bench ac's gain_db with the core extracted, one ``signoff sim`` with ``--at vdd=...``; the",
              "preamp's load current is the tail's less the bleed's, so the gain follows the tail's Vds",
              "(design review, third round, case 26).", "",
              "========= ==========", "vdd (V)   gain (dB)", "========= =========="]
    for vdd, gain in gains:
        lines.append(f"{vdd:<9g} {'no value' if gain is None else f'{gain:.3f}'}")
    lines += ["========= ==========", "",
              ("The spread could not be taken: a run gave no value." if spread is None else
               f"The gain spreads by {spread:.3f} dB from {GAIN_VDD[0]:g} to {GAIN_VDD[-1]:g} V."), ""]
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
