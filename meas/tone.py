"""Voltage gain at one tone from a transient, as in the rx_tran bench."""

import os
from pathlib import Path

import numpy as np

from meas.p1db import fundamental
from meas.search_state import check_receive
from meas.wrdata import BenchDataError, read, show

FREQUENCY_HZ = 2.45e9
# the deck writes from the tone's start; its first 20 ns are left to settle
SETTLE_S = 20e-9


def gain_db(time, emf, output, settle, frequency=FREQUENCY_HZ):
    """Gain from half the source EMF to the output at frequency, in dB, over whole cycles after settle."""
    source = abs(fundamental(time, emf, frequency, settle))
    if source == 0:
        raise BenchDataError("the source carries no tone")
    return 20 * np.log10(abs(fundamental(time, output, frequency, settle)) / (source / 2))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_receive(folder / "search_state.txt")
    table = read(folder / "tone.txt", ["rx", "emf"])
    show("gain_db", gain_db(table["scale"], table["emf"], table["rx"], table["scale"][0] + SETTLE_S))


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"tone: {error}")
