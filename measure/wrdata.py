"""ngspice wrdata reader."""

import os

import numpy as np

from measure import MeasureError


class Table(dict):
    """Columns of one wrdata file, keyed by vector name."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path


def _is_number(token):
    # Refuse digit separators, which Python's float accepts and ngspice never writes
    if "_" in token:
        return False
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path, min_rows=2):
    path = os.fspath(path)

    # Load the text
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}:1: blank line where the vector names belong")
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}:1: no header of vector names (set wr_vecnames before wrdata)")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(f"{path}:1: vector names repeated: {' '.join(duplicates)}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} are needed")

    # Split the rows
    tokens = []
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns where the header names {len(names)}")
        tokens.extend(fields)

    # Convert, then locate the bad token if the bulk conversion fails
    try:
        values = np.array(tokens, dtype=float)
        clean = not any("_" in line for line in rows)
    except ValueError:
        clean = False
    if not clean:
        number, field = next(
            (number, field)
            for number, line in enumerate(rows, start=2)
            for field in line.split()
            if not _is_number(field))
        raise MeasureError(f"{path}:{number}: '{field}' is not a number")

    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        number = bad[0] // len(names) + 2
        raise MeasureError(f"{path}:{number}: value {tokens[bad[0]]} is not finite")

    values = values.reshape(len(rows), len(names))
    return Table(path, {name: values[:, index].copy() for index, name in enumerate(names)})


def column(data, name):
    if name in data:
        return data[name]

    matches = [key for key in data if key.lower() == name.lower()]
    if len(matches) == 1:
        return data[matches[0]]

    where = getattr(data, "path", "data")
    raise MeasureError(f"{where}: no column '{name}' (columns are {' '.join(data)})")
