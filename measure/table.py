"""Reads the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a figure: missing, empty, garbled or out of range."""


def read(path):
    """One column a vector, keyed by the header's names; a name given twice is the real and imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: a row has other than {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}; there are {', '.join(table)}")
    return table[name]
