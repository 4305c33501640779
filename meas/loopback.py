"""Detector tracking of the loopback bench: the gain that DET reports against the bench's gain."""

import os
import re
from pathlib import Path

import numpy as np

from meas.p1db import fundamental
from meas.search_state import check_receive
from meas.wrdata import BenchDataError, read, show

FREQUENCY_HZ = 2.45e9
SCALE_FILE = Path(__file__).with_name("detector_scale.txt")

# the loopback deck's timeline, in seconds
GAIN_WINDOW = (138e-9, 150e-9)
OFF_WINDOW = (729e-9, 734e-9)
ON_WINDOW = (916e-9, 921e-9)


def window(time, wave, span):
    mask = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(mask) < 10:
        raise BenchDataError(f"too few samples from {span[0]:.3g} to {span[1]:.3g} s")
    return time[mask], wave[mask]


def bench_gain_db(time, emf, output, span=GAIN_WINDOW, frequency=FREQUENCY_HZ):
    """Gain from half the EMF to the output at frequency over the whole cycles of span."""
    times, source = window(time, emf, span)
    _, response = window(time, output, span)
    source_amplitude = abs(fundamental(times, source, frequency, span[0]))
    if source_amplitude == 0:
        raise BenchDataError("the antenna source carries no tone")
    return 20 * np.log10(abs(fundamental(times, response, frequency, span[0])) / (source_amplitude / 2))


def mean_level(time, wave, span):
    """Time average over span, by the trapezoid rule."""
    times, values = window(time, wave, span)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def reported_db(delta_det, scale_db):
    """Gain reported by the detector: 10 log10 of the DET change in volts plus the scale constant."""
    if not delta_det > 0:
        raise BenchDataError(f"DET changed by {delta_det:.4g} V; the reported gain needs a rise")
    return 10 * np.log10(delta_det) + scale_db


def read_scale(path=SCALE_FILE):
    """The detector's scale constant in dB, from its generated file."""
    if not Path(path).is_file():
        raise BenchDataError(f"{path}: no such file; make detector-scale writes it")
    values = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    match = re.fullmatch(r"\s*scale_db\s*=\s*([-+0-9.eE]+)\s*", values[0]) if len(values) == 1 else None
    if not match:
        raise BenchDataError(f"{path}: expected one line 'scale_db = number'")
    return float(match[1])


def measure(folder):
    check_receive(Path(folder) / "search_state.txt")
    table = read(Path(folder) / "loopback.txt", ["rx", "emf", "det"])
    time = table["scale"]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("time does not rise")
    gain = bench_gain_db(time, table["emf"], table["rx"])
    det_off = mean_level(time, table["det"], OFF_WINDOW)
    det_on = mean_level(time, table["det"], ON_WINDOW)
    return gain, det_off, det_on


def main():
    gain, det_off, det_on = measure(os.environ.get("SIGNOFF_DIR", "."))
    show("gain_db", gain)
    show("det_off_mv", det_off * 1e3)
    show("det_on_mv", det_on * 1e3)
    show("ddet_mv", (det_on - det_off) * 1e3)
    reported = reported_db(det_on - det_off, read_scale())
    show("reported_db", reported)
    show("track_db", abs(reported - gain))


if __name__ == "__main__":
    try:
        main()
    except BenchDataError as error:
        raise SystemExit(f"loopback: {error}")
