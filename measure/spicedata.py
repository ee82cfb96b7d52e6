"""Reader for ngspice wrdata tables."""

import math

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise ValueError(f"{path}:{number}: {len(fields)} fields, the header has {width}")
    row = []
    for field in fields:
        if not _is_number(field):
            raise ValueError(f"{path}:{number}: {field!r} is not a number")
        value = float(field)
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {field!r} is not finite")
        row.append(value)
    return row


def _read_table(path):
    """Return the header names and the rows as a 2-D float array."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not an ASCII table") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}:1: empty file")

    header = lines[0].split()
    if not header or all(_is_number(name) for name in header):
        raise ValueError(f"{path}:1: no header of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}:2: header without data")

    rows = [_parse_row(path, number, line, len(header))
            for number, line in enumerate(lines[1:], start=2)]
    return [name.lower() for name in header], np.array(rows)


def _layout(path, header):
    """Map each name to a column or a (real, imaginary) pair, and list repeats of the scale."""
    columns = {header[0]: 0}
    repeats = []
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            column = (index, index + 1)
        else:
            column = index
        index += 2 if isinstance(column, tuple) else 1

        if name == header[0]:
            repeats.append(column)
        elif name in columns:
            raise ValueError(f"{path}:1: vector {name} appears twice in the header")
        else:
            columns[name] = column
    return columns, repeats


def _vector(table, column):
    if isinstance(column, tuple):
        return table[:, column[0]] + 1j * table[:, column[1]]
    return table[:, column].copy()


def read_wrdata(path, names=None):
    """Read a wrdata table (wr_vecnames, wr_singlescale) as a dict of name -> array.

    A name written twice side by side is a complex vector (real, then imaginary column).
    Names are lowercased, because ngspice treats them case-insensitively.
    """
    header, table = _read_table(path)
    columns, repeats = _layout(path, header)

    # An op table names its dummy scale after the first vector, and a table written
    # without wr_singlescale repeats the scale before every vector. Both are accepted
    # as long as the repeated column holds the scale itself.
    for column in repeats:
        if not np.array_equal(_vector(table, column), table[:, 0]):
            raise ValueError(f"{path}:1: vector {header[0]} differs from the scale column")

    vectors = {name: _vector(table, column) for name, column in columns.items()}
    if names is None:
        return vectors

    wanted = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise ValueError(f"{path}:1: no vector {name} in the header")
        wanted[key] = vectors[key]
    return wanted


def single_value(table, name, source):
    """The one value of vector name in an operating-point table read from source."""
    values = table[name]
    if values.size != 1:
        raise ValueError(f"{source} holds {values.size} rows of {name}, one expected")
    return float(values[0])
