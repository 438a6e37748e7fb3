"""Sense-node operating point check.

The small-signal benches tie each sense node to vrst through a 1 GOhm resistor in
place of the periodic reset. A node that sits away from vrst is measured at a bias
the channel never has, so the run fails.
"""

import os
import sys

from spicedata import DataError, columns, need

LIMIT_MV = 10.0


def node_offsets(path):
    """Offsets of sp and sn from vrst, in mV, from an op wrdata file."""
    table = columns(path)
    sp, sn, vrst = need(table, "v(sp)", "v(sn)", "v(vrst)", path=path)
    if len(sp) != 1:
        raise DataError(f"{path}: expected one operating point, got {len(sp)} rows")
    return (sp[0] - vrst[0]) * 1e3, (sn[0] - vrst[0]) * 1e3


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[1] if len(argv) > 1 else "nodes.txt")
    try:
        offsets = node_offsets(path)
    except DataError as error:
        print(f"nodecheck: {error}", file=sys.stderr)
        return 2
    worst = max(offsets, key=abs)
    print(f"node_offset_mv = {worst:.4g}")
    if abs(worst) > LIMIT_MV:
        print(f"nodecheck: a sense node lies {worst:.3g} mV from vrst (limit {LIMIT_MV:g} mV)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
