# ----------------------------------------------------------------------
# table.py  reader for wrdata and echo tables
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


class TableError(MeasurementError):
    pass


def read_table(path, required_columns, scale_is_time=False):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = [
        (number, line.split())
        for number, line in enumerate(path.read_text().splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise TableError(f"{path}: empty file")

    # header
    _, names = lines[0]
    names = [name.lower() for name in names]
    for name in required_columns:
        count = names.count(name.lower())
        if count == 0:
            raise TableError(
                f"{path}: column {name} missing from the header "
                f"({' '.join(names)})"
            )
        if count > 1:
            raise TableError(f"{path}: column {name} appears {count} times")

    # rows
    if len(lines) < 2:
        raise TableError(f"{path}: header but no rows")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise TableError(
                f"{path}:{number}: {len(fields)} fields "
                f"where the header has {len(names)}"
            )
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise TableError(
                    f"{path}:{number}: non-numeric field '{field}'"
                ) from None
            if not math.isfinite(value):
                raise TableError(
                    f"{path}:{number}: non-finite value '{field}'"
                )
            row.append(value)
        rows.append(row)
    data = np.array(rows, dtype=float)

    # scale
    if scale_is_time:
        steps = np.diff(data[:, 0])
        if np.any(steps <= 0.0):
            where = int(np.argmax(steps <= 0.0))
            raise TableError(
                f"{path}:{lines[where + 2][0]}: time does not increase "
                f"({data[where, 0]:.9g} then {data[where + 1, 0]:.9g})"
            )

    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    return table
