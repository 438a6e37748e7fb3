"""kadsense_ctrl through the stock OpenROAD flow on sg13g2_stdcell, and its figures.

Runs the flow's Makefile with flow/config.mk from synthesis to the final report, in
$SIGNOFF_DIR (default build/flow), then reads the final reports:

    setup_slack_ns  worst setup slack of the routed search, slow and fast corners
    hold_slack_ns   worst hold slack, both corners
    violations      the detailed router's DRC violations and the antenna violations
    die_area_um2    die area
    cells           standard cells, fill aside

The flow's `make lvs` fails as installed, so it is not run. Its `make drc` is left
out too: on this block its deck flags only the kit's global density rules, which
bind the whole chip.
With --read, the figures of the flow already in the folder, without running it.
"""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "kadsense_ctrl"
THREADS = 3
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
# The text report rounds to 10 ps
AGREE_NS = 0.01


class FlowError(Exception):
    """The flow did not finish, or a report or figure is missing or garbled."""


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"no report {path}: {error.strerror}") from None


def sections(text):
    """The final report's sections, by title (the line under the rule of '=')."""
    found = {}
    parts = re.split(r"^=+\s*$", text, flags=re.MULTILINE)
    for part in parts[1:]:
        lines = part.strip("\n").splitlines()
        if len(lines) < 2 or not re.fullmatch(r"-+\s*", lines[1]):
            raise FlowError(f"garbled section in the final report: {lines[:1]}")
        found[lines[0].strip()] = "\n".join(lines[2:])
    return found


def section(found, title):
    if title not in found:
        raise FlowError(f"the final report has no section '{title}'")
    return found[title]


def one_number(body, pattern, what):
    values = re.findall(pattern, body, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one {what} in the final report, found {len(values)}")
    return float(values[0])


def finish_figures(text):
    """Worst setup and hold slack (ns) and the timing violation counts of 6_finish.rpt.

    report_worst_slack and report_checks cover every corner the flow loaded. Hold
    has no worst-slack line: it is the least slack of the worst path of each group.
    """
    found = sections(text)
    setup = one_number(section(found, "finish report_worst_slack"),
                       rf"^worst slack max {NUMBER}\s*$", "setup slack")
    paths = section(found, "finish report_checks -path_delay min")
    slacks = re.findall(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$", paths, re.MULTILINE)
    ends = re.findall(r"^Endpoint:", paths, re.MULTILINE)
    if not slacks or len(slacks) != len(ends):
        raise FlowError(f"{len(ends)} hold paths with {len(slacks)} slack lines in the final report")
    for value, verdict in slacks:
        if (float(value) < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"hold slack {value} marked {verdict}")
    hold = min(float(value) for value, _ in slacks)
    setup_count = one_number(section(found, "finish setup_violation_count"),
                             r"^setup violation count (\d+)\s*$", "setup violation count")
    hold_count = one_number(section(found, "finish hold_violation_count"),
                            r"^hold violation count (\d+)\s*$", "hold violation count")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold,
            "setup_count": int(setup_count), "hold_count": int(hold_count)}


def tagged(log, tag, pattern, what):
    """The counts of every line with the message tag; a line of another shape fails."""
    lines = re.findall(rf"^\[INFO {tag}\].*$", log, re.MULTILINE)
    counts = []
    for line in lines:
        match = re.fullmatch(rf"\[INFO {tag}\]\s+{pattern}\s*", line)
        if not match:
            raise FlowError(f"unread routing log line: {line}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"the routing log gives no {what}")
    return counts


def route_figures(log, drc_report):
    """DRC violations after the last detailed routing pass, and antenna violations of the final check."""
    drc = tagged(log, "DRT-0199", r"Number of violations = (\d+)\.", "violation count")[-1]
    nets = tagged(log, "ANT-0002", r"Found (\d+) net violations\.", "antenna check")
    pins = tagged(log, "ANT-0001", r"Found (\d+) pin violations\.", "antenna check")
    if len(nets) != len(pins):
        raise FlowError(f"{len(nets)} antenna net counts with {len(pins)} pin counts")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        raise FlowError(f"the DRC report lists {listed} violations, the routing log {drc}")
    if (nets[-1] == 0) != (pins[-1] == 0):
        raise FlowError(f"antenna check: {nets[-1]} nets with {pins[-1]} pin violations")
    return {"drc": drc, "antenna_nets": nets[-1]}


def metrics_figures(text):
    """Worst slacks (ns), die area and cell count of the final metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled metrics: {error}") from None
    keys = {
        "setup_slack_ns": "finish__timing__setup__ws",
        "hold_slack_ns": "finish__timing__hold__ws",
        "die_area_um2": "finish__design__die__area",
        "cells": "finish__design__instance__count__stdcell",
    }
    values = {}
    for name, key in keys.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"the metrics have no number {key}")
        values[name] = value
    return values


def timing_figures(report, metrics):
    """Slacks from the metrics, which keep more digits, once the text report agrees."""
    for name in ("setup", "hold"):
        slack = metrics[f"{name}_slack_ns"]
        if abs(slack - report[f"{name}_slack_ns"]) > AGREE_NS:
            raise FlowError(f"{name} slack: {report[f'{name}_slack_ns']} ns in the report, "
                            f"{slack} ns in the metrics")
        if (slack < 0) != (report[f"{name}_count"] > 0):
            raise FlowError(f"{name} slack {slack} ns with {report[f'{name}_count']} {name} violations")
    return metrics["setup_slack_ns"], metrics["hold_slack_ns"]


def figures(folder):
    """All figures of a finished flow in folder."""
    reports = os.path.join(folder, "reports", PLATFORM, DESIGN, "base")
    logs = os.path.join(folder, "logs", PLATFORM, DESIGN, "base")
    report = finish_figures(read(os.path.join(reports, "6_finish.rpt")))
    metrics = metrics_figures(read(os.path.join(logs, "6_report.json")))
    setup, hold = timing_figures(report, metrics)
    route = route_figures(read(os.path.join(logs, "5_2_route.log")),
                          read(os.path.join(reports, "5_route_drc.rpt")))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": route["drc"] + route["antenna_nets"],
        "die_area_um2": metrics["die_area_um2"],
        "cells": int(metrics["cells"]),
    }


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not name the flow's folder")
    # A fresh run: the Makefile would take stale results as done
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(folder, name), ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=flow_home)
    # Yosys's abc hangs where TMPDIR is long
    env["TMPDIR"] = "/tmp"
    step = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={THREADS}", "finish"]
    log = os.path.join(folder, "flow.log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(step, cwd=folder, env=env, stdout=handle,
                                  stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"make: {error}") from None
    if done.returncode != 0:
        tail = read(log)[-1500:]
        raise FlowError(f"the flow exited with {done.returncode}; its log is {log}:\n{tail}")
    final = os.path.join(folder, "results", PLATFORM, DESIGN, "base", "6_final.odb")
    if not os.path.isfile(final):
        raise FlowError(f"the flow left no {final}")


def main(argv):
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    os.makedirs(folder, exist_ok=True)
    try:
        if "--read" not in argv[1:]:
            run(folder)
        found = figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2
    print(f"setup_slack_ns = {found['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.6g}")
    print(f"violations = {found['violations']}")
    print(f"die_area_um2 = {found['die_area_um2']:.0f}")
    print(f"cells = {found['cells']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
