"""CPU time of each whole-channel run in a signoff build folder.

ngspice prints 'Total analysis time (seconds) = N' for `rusage time`; the
whole-channel decks ask for it after their transient.
"""

import pathlib
import re
import sys

BENCHES = ("null_pos", "null_neg", "null_mid", "supply", "pedestal_hold", "pedestal_low")
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def cpu_times(folder):
    """(bench/run, seconds) for every whole-channel run log below folder."""
    found = []
    for bench in BENCHES:
        for log in sorted(pathlib.Path(folder).glob(f"**/{bench}/*/run.log")):
            match = PATTERN.findall(log.read_text(errors="replace"))
            if not match:
                raise ValueError(f"{log}: no analysis time")
            found.append((f"{bench}/{log.parent.name}", float(match[-1])))
    return found


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/kadsense"
    try:
        times = cpu_times(folder)
    except ValueError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 2
    if not times:
        print(f"cputime: no whole-channel run below {folder}", file=sys.stderr)
        return 2
    for run, seconds in times:
        print(f"{run}: {seconds / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
