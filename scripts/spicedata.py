"""Reading ngspice wrdata files."""

import math


class DataError(Exception):
    """A data file is missing, empty or garbled."""


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns (names, rows). A complex vector takes two columns under one name; the
    caller knows which vectors are complex.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise DataError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: not finite")
        rows.append(row)
    return names, rows


def columns(path, complex_vectors=()):
    """A dict of column lists keyed by vector name; complex vectors become complex numbers."""
    names, rows = read_table(path)
    result = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in complex_vectors:
            if index + 1 >= len(names) or names[index + 1] != name:
                raise DataError(f"{path}: {name} is not complex")
            result[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            if name in result:
                raise DataError(f"{path}: {name} twice")
            result[name] = [row[index] for row in rows]
            index += 1
    missing = [name for name in complex_vectors if name not in result]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return result


def need(table, *names, path="data"):
    """The named columns, or a DataError naming the first that is missing."""
    for name in names:
        if name not in table:
            raise DataError(f"{path}: no vector {name}")
    return [table[name] for name in names]
