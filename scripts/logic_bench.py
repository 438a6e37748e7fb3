"""The logic's Icarus benches: kadsense_ctrl around the real-number model, and around an ideal comparator.

The bench around the model gives the specification's cases, failures and unknowns.
It runs its case list in parts, each part one simulation of several cases at once.
The bench around the ideal comparator stand-in prints its figures under standin_ names.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

STANDIN_SOURCES = ["tests/rtl/kadsense_ctrl_tb.sv", "rtl/kadsense_ctrl.sv"]
MODEL_SOURCES = ["tests/rtl/kadsense_model_tb.sv", "rtl/kadsense_ctrl.sv", "rtl/kadsense_model.sv"]
FIGURES = ("cases", "failures", "unknowns")
PARTS = 10          # with the bench's 13 slots, 130 cases


class BenchError(Exception):
    """A bench did not run, or its closing lines are missing or garbled."""


def closing_figures(text, names=FIGURES):
    """The last value printed for each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"the bench printed no {name}")
        if not values[-1].isdigit():
            raise BenchError(f"{name} is not a count: {values[-1]}")
        found[name] = int(values[-1])
    if found["cases"] == 0:
        raise BenchError("the bench ran no case")
    return found


def merge_parts(texts):
    """Sums the parts' figures; together they must run every listed case once."""
    if not texts:
        raise BenchError("the bench around the model ran no part")
    total = dict.fromkeys(FIGURES, 0)
    listed = set()
    for text in texts:
        figures = closing_figures(text, FIGURES + ("listed",))
        listed.add(figures.pop("listed"))
        for name in FIGURES:
            total[name] += figures[name]
    if len(listed) != 1:
        raise BenchError(f"the parts list different case counts: {sorted(listed)}")
    if total["cases"] != listed.pop():
        raise BenchError(f"the parts ran {total['cases']} cases of a different list")
    return total


def misses(text):
    """Names of the cases whose final code missed, in the bench's order."""
    return re.findall(r"^MISS (\S+)\s*$", text, re.MULTILINE)


def execute(step):
    try:
        done = subprocess.run(step, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{step[0]}: {error}") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{step[0]} exited with {done.returncode}: {output[-400:]}")
    return output


def run(folder, jobs):
    standin = os.path.join(folder, "kadsense_ctrl_tb.vvp")
    model = os.path.join(folder, "kadsense_model_tb.vvp")
    execute(["iverilog", "-g2012", "-I", "tests/rtl", "-o", standin] + STANDIN_SOURCES)
    execute(["iverilog", "-g2012", "-I", "rtl", "-I", "tests/rtl", "-s", "kadsense_model_tb", "-o", model] + MODEL_SOURCES)

    steps = [["vvp", "-n", standin]]
    steps += [["vvp", "-n", model, f"+part={part}", f"+parts={PARTS}"] for part in range(PARTS)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = list(pool.map(execute, steps))
    return outputs[0], outputs[1:]


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", "build/tests")
    jobs = int(os.environ.get("LOGIC_JOBS", min(8, os.cpu_count() or 1)))
    os.makedirs(folder, exist_ok=True)
    try:
        standin_text, part_texts = run(folder, jobs)
        standin = closing_figures(standin_text)
        model = merge_parts(part_texts)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 2

    for text in [standin_text] + part_texts:
        for line in text.splitlines():
            if line.startswith("FAIL "):
                print(line)
    for name in [name for text in part_texts for name in misses(text)]:
        print(f"logic_bench: listed miss {name}")

    for name in FIGURES:
        print(f"standin_{name} = {standin[name]}")
    for name in FIGURES:
        print(f"{name} = {model[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
