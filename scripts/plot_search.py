"""Plot of a null run: the trim code during the search and the filter output."""

import os
import sys

from spicedata import DataError, columns, need


def trim_code(bits, vdd):
    """The code at each point from the six trim waveforms, LSB first."""
    codes = []
    for levels in zip(*bits):
        codes.append(sum(1 << place for place, level in enumerate(levels) if level > vdd / 2))
    return codes


def main(argv):
    if len(argv) != 3:
        print("usage: plot_search.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    path = os.path.join(argv[1], "null.txt")
    try:
        table = columns(path)
        time, lp, search, supply = need(table, "time", "lpd", "v(search)", "v(vdd)", path=path)
        bits = need(table, *(f"v(trim{place})" for place in range(6)), path=path)
    except DataError as error:
        print(f"plot_search: {error}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vdd = max(supply)
    micro = [moment * 1e6 for moment in time]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    upper.step(micro, trim_code(bits, vdd), where="post", color="tab:blue")
    upper.set_ylabel("trim code")
    upper.set_ylim(-2, 66)
    upper.fill_between(micro, 0, 64, where=[level > vdd / 2 for level in search], color="0.9", step="post")
    upper.grid(alpha=0.3)
    lower.plot(micro, [value * 1e3 for value in lp], color="tab:red", linewidth=0.6)
    lower.set_ylabel("lp_p - lp_n (mV)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
