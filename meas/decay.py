"""Decay of the tank's ringing after a kick, from the tank_kick bench."""

import os
from pathlib import Path

import numpy as np

from meas.wrdata import BenchDataError, read, show

KICK_S = 2e-9
EARLY_S = (0.0, 4e-9)
LATE_S = (20e-9, 30e-9)
# ngspice's default vntol: a late swing below it cannot be told from zero
FLOOR_V = 1e-6
CODES = range(8)


def decay_db(time, wave, kick=KICK_S, early=EARLY_S, late=LATE_S, floor=FLOOR_V):
    """Largest swing about the pre-kick level in the first window over that in the late window, in dB.

    Windows count from the kick. The late swing is taken as at least floor.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 10:
        raise BenchDataError("time and wave differ in shape or are too short")
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("time does not rise")
    if time[0] > 0.5 * kick or time[-1] < kick + late[1]:
        raise BenchDataError(f"record from {time[0]:.3g} to {time[-1]:.3g} s misses a window")
    before = wave[time < 0.9 * kick]
    if before.size < 2:
        raise BenchDataError("no samples before the kick")
    level = before[-1]
    swing = np.abs(wave - level)
    first = swing[(time >= kick + early[0]) & (time <= kick + early[1])]
    last = swing[(time >= kick + late[0]) & (time <= kick + late[1])]
    if first.size < 3 or last.size < 3:
        raise BenchDataError("too few samples in a window")
    if first.max() <= 10 * floor:
        raise BenchDataError(f"the kick moved the node by only {first.max():.3g} V")
    return 20 * np.log10(first.max() / max(last.max(), floor))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    decays = {}
    for code in CODES:
        table = read(folder / f"kick{code}.txt", ["tank"])
        decays[code] = decay_db(table["scale"], table["tank"])
    worst = min(decays, key=decays.get)
    show("decay_db", decays[worst])
    show("decay_code", worst)


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"decay: {error}")
