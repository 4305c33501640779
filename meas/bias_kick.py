"""Decay of each bias loop's response to a current kick, from the bias_kick bench."""

import os
from pathlib import Path

import numpy as np

from meas.wrdata import BenchDataError, read, show

KICK_S = 1.021e-6  # end of the 20 ns kick
LOOPS = {"core": KICK_S, "icg": KICK_S, "replica": 71e-9, "gyrator": KICK_S,
         "ptat": KICK_S, "vbe": KICK_S, "loop": KICK_S}
SPAN = 10


def decay_db(time_s, volts, kick_s=KICK_S, span=SPAN):
    """Fall of the deviation from its peak after the kick, over span time constants.

    The time constant is the time in which the deviation first falls to 1/e of its
    peak. For a damped loop that is its exponential's; for a ringing loop it is
    about a quarter of the ringing period, so a loop that still swings span of them
    later shows little decay.
    """
    time_s = np.asarray(time_s, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if np.any(np.diff(time_s) <= 0):
        raise BenchDataError("times do not rise")
    after = time_s >= kick_s
    if after.sum() < 10 or (~after).sum() < 2:
        raise BenchDataError("the run does not bracket the kick")
    settled = volts[time_s >= time_s[-1] - 0.05 * (time_s[-1] - kick_s)].mean()
    deviation = np.abs(volts - settled)
    peak_index = int(np.argmax(np.where(after, deviation, 0)))
    peak = deviation[peak_index]
    if not peak > 0:
        raise BenchDataError("the kick moved nothing")
    below = np.nonzero(deviation[peak_index:] < peak / np.e)[0]
    if below.size == 0:
        raise BenchDataError("the deviation never falls to 1/e of its peak")
    start_s = time_s[peak_index]
    tau = max(time_s[peak_index + below[0]] - start_s, time_s[peak_index + 1] - start_s)
    begin, stop = start_s + span * tau, start_s + (span + 2) * tau
    if stop > time_s[-1]:
        raise BenchDataError(f"the run ends before {span + 2} time constants of {tau:.3g} s")
    window = np.concatenate([time_s[(time_s >= begin) & (time_s <= stop)], [begin, stop]])
    late = max(np.interp(window, time_s, deviation).max(), 1e-12)
    return 20 * np.log10(peak / late), tau


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = None
    for loop, kick_s in LOOPS.items():
        table = read(folder / f"kick_{loop}.txt", ["v"])
        decay, rise = decay_db(table["scale"], table["v"], kick_s)
        print(f"loop {loop}: time constant {rise * 1e9:.1f} ns")
        show(f"decay_{loop}_db", decay)
        worst = decay if worst is None else min(worst, decay)
    show("decay_db", worst)


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"bias_kick: {error}")
