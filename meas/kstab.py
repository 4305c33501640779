"""Rollett K of the whole chain at every code, from the rx_kstab bench."""

import os
from pathlib import Path

import numpy as np

from meas.sparams import k_min, read_drives, s_matrix
from meas.wrdata import BenchDataError, show

CODES = range(8)


def worst_code(k_by_code):
    """The code with the smallest K, and that K."""
    if not k_by_code:
        raise BenchDataError("no code was measured")
    code = min(k_by_code, key=k_by_code.get)
    return code, k_by_code[code]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    k_by_code = {}
    for code in CODES:
        frequency, drives = read_drives(folder, [f"k{code}_ant.txt", f"k{code}_rx.txt"], ["ant", "rx"])
        k_by_code[code] = k_min(frequency, s_matrix(drives))
    code, k = worst_code(k_by_code)
    show("k_min", k)
    show("k_min_code", code)


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"kstab: {error}")
