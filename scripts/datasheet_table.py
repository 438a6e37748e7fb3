"""Results table of the datasheet from one run's values.csv.

    datasheet_table.py VALUES_CSV "RUN LABEL" [OUT.rst] [--readme README.md]

Reads the figures that `signoff run` left in spec/values.csv, the rows and limits
of signoff/kadsense.toml and the file it includes, and writes doc/results.rst: a
row each with its limit and its figure at tt, ss_cold and ff_hot, and where the
figure comes from. A row that the run did not measure reads "not measured".
With --readme, the same table in Markdown replaces the lines between the README's
two results markers.
"""

import csv
import os
import sys
import tomllib

CONFIG = "signoff/kadsense.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# where each bench's figures come from
SOURCE = {
    "model": "model",
    "logic": "Icarus",
    "flow": "OpenROAD",
}
TRANSISTORS = "transistors, core extracted"
# benches without the core
SCHEMATIC = {"filter", "comparator", "drift", "headroom", "startup"}


class TableError(Exception):
    """The values file is missing or garbled."""


def spec_rows(config=CONFIG):
    """[[spec]] tables of the configuration and the file it includes, in order."""
    with open(config, "rb") as handle:
        top = tomllib.load(handle)
    rows = []
    if "include" in top:
        with open(top["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + top.get("spec", [])


def read_values(path):
    """{row: {where: [values]}} from a values.csv."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            found = {}
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: not a number: {line['value']!r}") from None
                found.setdefault(line["row"], {}).setdefault(line["where"], []).append(value)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not found:
        raise TableError(f"{path} holds no figure")
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


def figure_text(values):
    if not values:
        return "not measured"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} .. {max(values):.4g}"


def at_points(wheres):
    """The at keys of a corner's runs: "" for none, "at temp=-20" for one, a count for more."""
    points = sorted({" ".join(where.split(",")[0].split()[1:]) for where in wheres} - {""})
    if not points:
        return ""
    if len(points) == 1:
        return f"at {points[0]}"
    keys = sorted({item.split("=")[0] for point in points for item in point.split()})
    return f"over {len(points)} points of {', '.join(keys)}"


def cells(row, measured):
    """The figure at each corner; a row with samples gives its statistic at its corner."""
    out = []
    for corner in CORNERS:
        wheres = [where for where in measured if where.split(",")[0].split()[0] == corner]
        hits = [measured[where] for where in wheres]
        if not hits:
            # mismatch samples run at the typical corner unless the row names others
            wanted = row.get("corners") or (["tt"] if row.get("samples") else None)
            out.append("" if wanted and corner not in wanted else "not measured")
            continue
        values = [value for group in hits for value in group]
        text = figure_text(values)
        if row.get("samples"):
            text += f" ({row.get('statistic', 'all')}, {row['samples']} samples)"
        points = at_points(wheres)
        if points:
            text += f" {points}"
        out.append(text)
    return out


def table(rows, values):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench, "transistors, schematic" if bench in SCHEMATIC else TRANSISTORS)
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append([name, limit_text(row), row.get("unit", "")] + cells(row, values.get(row["name"], {})) + [source])
    return lines


def rst(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(f"{item:<{width}}" for item, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append(" ".join(f"{item or '..':<{width}}" for item, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


BEGIN = "<!-- results: generated by scripts/datasheet_table.py; do not edit -->"
END = "<!-- end of results -->"


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        out.append("| " + " | ".join((str(item) or "..").replace("|", "\\|") for item in line) + " |")
    return out


def replace_block(text, block):
    """text with the lines between the two markers replaced by block."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError("the README needs one results start marker before one end marker")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(block) + "\n" + END + tail


def main(argv):
    argv = list(argv)
    readme = None
    if "--readme" in argv:
        at = argv.index("--readme")
        if at + 1 >= len(argv):
            print(__doc__, file=sys.stderr)
            return 2
        readme = argv[at + 1]
        del argv[at:at + 2]
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    out = argv[3] if len(argv) == 4 else "doc/results.rst"
    try:
        values = read_values(argv[1])
        rows = spec_rows()
        lines = table(rows, values)
        if readme:
            described = [[f"{line[0]}: {row.get('about', '')}"] + line[1:] for row, line in zip(rows, lines)]
            with open(readme) as handle:
                text = replace_block(handle.read(), [f"Figures of {argv[2]}.", ""] + markdown(
                    ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "From"], described))
            with open(readme, "w") as handle:
                handle.write(text)
    except (TableError, OSError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 2
    text = [
        ".. Generated by scripts/datasheet_table.py from " + os.path.normpath(argv[1]) + "; do not edit.",
        "",
        f"Figures of {argv[2]}.",
        "",
    ] + rst(["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "From"], lines) + [""]
    with open(out, "w") as handle:
        handle.write("\n".join(text))
    print(f"wrote {out}: {len(lines)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
