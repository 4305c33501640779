"""Reader for tables written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    pass


def read(path, columns):
    """Columns of a wrdata file as float arrays, by the names given in write order.

    wrdata writes a scale column before each vector, so a file of n vectors has
    2n columns. A complex vector takes three (scale, real, imaginary), and the
    caller asks for it as a name ending in '*'.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number in '{line[:60]}'") from None
    if not rows:
        raise BenchDataError(f"{path}: no data")
    widths = {len(row) for row in rows}
    wanted = sum(3 if name.endswith("*") else 2 for name in columns)
    if widths != {wanted}:
        raise BenchDataError(f"{path}: rows of {sorted(widths)} columns, expected {wanted}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path}: a value is not finite")
    result, place = {}, 0
    for name in columns:
        if name.endswith("*"):
            result["scale"] = table[:, place]
            result[name[:-1]] = table[:, place + 1] + 1j * table[:, place + 2]
            place += 3
        else:
            result["scale"] = table[:, place]
            result[name] = table[:, place + 1]
            place += 2
    return result


def show(name, value, digits=4):
    """One figure as signoff reads it: 'name = number'."""
    if value is None or not math.isfinite(value):
        raise BenchDataError(f"{name} is not a finite number")
    print(f"{name} = {value:.{digits}g}")
