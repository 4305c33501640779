"""Input 1 dB compression point from a swept-power transient."""

import os
from pathlib import Path

import numpy as np

from meas.wrdata import BenchDataError, read, show

FREQUENCY_HZ = 2.45e9
SETTLE_S = 5e-9
SOURCE_OHM = 50.0
POINTS_PER_CYCLE = 64


def fundamental(time, wave, frequency, settle):
    """Complex amplitude at frequency, by a DFT over the whole cycles after settle.

    The window is the last whole cycles of the record, resampled onto an even grid,
    so the simulator's own time steps may be uneven.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise BenchDataError("time and wave differ in shape or are too short")
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("time does not rise")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise BenchDataError("a sample is not finite")
    period = 1.0 / frequency
    cycles = int(np.floor((time[-1] - settle) / period + 1e-9))
    if cycles < 2:
        raise BenchDataError(f"record ends at {time[-1]:.4g} s, under two cycles after {settle:.4g} s")

    start = time[-1] - cycles * period
    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) * (period / POINTS_PER_CYCLE)
    samples = np.interp(grid, time, wave)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))


def available_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    """Available power in dBm of a sine EMF of this peak amplitude behind source_ohm."""
    return 10 * np.log10(np.abs(emf_amplitude) ** 2 / (8 * source_ohm) / 1e-3)


def p1db_dbm(levels_dbm, amplitudes):
    """Input level in dBm where the gain has fallen 1 dB below that of the lowest level.

    levels_dbm rise, and amplitudes are the output's fundamental at each level, in any
    unit. The crossing is interpolated linearly in dB between the two levels around it.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.abs(np.asarray(amplitudes, dtype=float))
    if levels.ndim != 1 or levels.shape != amplitudes.shape or len(levels) < 3:
        raise BenchDataError("need three or more levels, each with one amplitude")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(amplitudes))):
        raise BenchDataError("a level or amplitude is not finite")
    if np.any(np.diff(levels) <= 0):
        raise BenchDataError("levels do not rise")
    if np.any(amplitudes <= 0):
        raise BenchDataError("an amplitude is zero")

    gain = 20 * np.log10(amplitudes) - levels
    compression = gain[0] - gain
    if compression[1] >= 1:
        raise BenchDataError("compressed by 1 dB at the second level, so the lowest is no small-signal reference")
    beyond = np.nonzero(compression >= 1)[0]
    if len(beyond) == 0:
        raise BenchDataError(f"the sweep to {levels[-1]:g} dBm compresses by {compression.max():.2f} dB only")
    upper = beyond[0]
    lower = upper - 1
    share = (1 - compression[lower]) / (compression[upper] - compression[lower])
    return float(levels[lower] + share * (levels[upper] - levels[lower]))


def sweep(folder, pattern, source, output, frequency=FREQUENCY_HZ, settle=SETTLE_S):
    """Available input levels and output amplitudes of every run written as folder/pattern.

    Each file holds the source EMF and the output, by those names, against time.
    """
    files = sorted(Path(folder).glob(pattern))
    if not files:
        raise BenchDataError(f"{folder}: no file matches {pattern}")
    points = []
    for path in files:
        table = read(path, [source, output])
        emf = fundamental(table["scale"], table[source], frequency, settle)
        out = fundamental(table["scale"], table[output], frequency, settle)
        points.append((available_dbm(emf), abs(out)))
    points.sort()
    levels, amplitudes = zip(*points)
    return np.array(levels), np.array(amplitudes)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    levels, amplitudes = sweep(folder, "p1db_*.txt", "emf", "ant")
    show("p1db_dbm", p1db_dbm(levels, amplitudes))


if __name__ == "__main__":
    main()
