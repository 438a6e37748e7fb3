"""The logic's Icarus bench: reset test and search cases around an ideal comparator.

It prints unknowns, the outputs found unknown after a reset, and the stand-in
bench's failures under a name of their own, because the specification's
failures figure belongs to the bench around the real-number model.
"""

import os
import re
import subprocess
import sys

SOURCES = ["tests/rtl/kadsense_ctrl_tb.sv", "rtl/kadsense_ctrl.sv"]
FIGURES = ("cases", "failures", "unknowns")


class BenchError(Exception):
    """The bench did not run, or its closing lines are missing or garbled."""


def closing_figures(text):
    """The last value printed for each of cases, failures and unknowns."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"the bench printed no {name}")
        if not values[-1].isdigit():
            raise BenchError(f"{name} is not a count: {values[-1]}")
        found[name] = int(values[-1])
    if found["cases"] == 0:
        raise BenchError("the bench ran no case")
    return found


def run(folder):
    image = os.path.join(folder, "kadsense_ctrl_tb.vvp")
    steps = [["iverilog", "-g2012", "-o", image] + SOURCES, ["vvp", "-n", image]]
    output = ""
    for step in steps:
        try:
            done = subprocess.run(step, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{step[0]}: {error}") from None
        output = done.stdout + done.stderr
        if done.returncode != 0:
            raise BenchError(f"{step[0]} exited with {done.returncode}: {output[-400:]}")
    return output


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "build/tests")
    os.makedirs(folder, exist_ok=True)
    try:
        figures = closing_figures(run(folder))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 2
    print(f"standin_cases = {figures['cases']}")
    print(f"standin_failures = {figures['failures']}")
    print(f"unknowns = {figures['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
