import re
from pathlib import Path

import numpy as np
import pytest

from meas import loopback
from meas.wrdata import BenchDataError

FREQUENCY = loopback.FREQUENCY_HZ


def chain_record(gain, det_off, det_on):
    time = np.linspace(0, 1000e-9, 200001)
    gate = (time > 128e-9) & (time < 150e-9)
    emf = gate * 2e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    rx = 0.35 + gate * gain * 1e-3 * np.sin(2 * np.pi * FREQUENCY * time + 1.0)
    det = np.where(time < 860e-9, det_off, det_on) + 1e-4 * np.sin(2 * np.pi * 2 * FREQUENCY * time)
    return time, emf, rx, det


def test_bench_gain_and_det_levels():
    time, emf, rx, det = chain_record(10 ** (13 / 20), 0.600, 0.612)
    assert loopback.bench_gain_db(time, emf, rx) == pytest.approx(13, abs=0.02)
    assert loopback.mean_level(time, det, loopback.OFF_WINDOW) == pytest.approx(0.600, abs=2e-5)
    assert loopback.mean_level(time, det, loopback.ON_WINDOW) == pytest.approx(0.612, abs=2e-5)


def test_reported_gain_goes_as_10_log_of_the_change():
    # the DET change goes as the square of the chain's gain, so 4 times the change is 6 dB
    assert loopback.reported_db(0.012, 30.0) - loopback.reported_db(0.003, 30.0) == pytest.approx(6.02, abs=0.01)
    assert loopback.reported_db(0.01, 20.0) == pytest.approx(0.0)


def test_a_fall_or_no_change_fails():
    with pytest.raises(BenchDataError):
        loopback.reported_db(-0.002, 30.0)
    with pytest.raises(BenchDataError):
        loopback.reported_db(0.0, 30.0)


def test_scale_file(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text("# generated\nscale_db = 31.25\n")
    assert loopback.read_scale(path) == pytest.approx(31.25)
    path.write_text("# generated\nscale_db = 31.25\nscale_db = 2\n")
    with pytest.raises(BenchDataError):
        loopback.read_scale(path)
    path.write_text("scale = x\n")
    with pytest.raises(BenchDataError):
        loopback.read_scale(path)
    with pytest.raises(BenchDataError):
        loopback.read_scale(tmp_path / "none.txt")


def test_window_without_samples_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(BenchDataError):
        loopback.mean_level(time, time, loopback.ON_WINDOW)


def deck_time(text):
    return float(text.rstrip("n")) * 1e-9


def test_reads_fit_the_deck_timeline():
    deck = (Path(__file__).resolve().parent.parent / "benches" / "loopback.sp").read_text()
    line = re.search(r"^\.param ant_on=.*$", deck, re.M)[0]
    params = {name: deck_time(value) for name, value in re.findall(r"(\w+)=([\d.]+n)\b", line)}
    stop = deck_time(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
    period = 31.25e-9
    first_edge = 15.625e-9 + period * np.ceil((params["mode_on"] - 15.625e-9) / period)
    test_on = first_edge + period

    slack = 1e-12
    assert params["ant_on"] + 9.5e-9 <= loopback.GAIN_WINDOW[0] + slack
    assert loopback.GAIN_WINDOW[1] <= params["ant_off"] + slack
    assert params["tx_on"] + 4.5e-9 <= loopback.OFF_WINDOW[0] + slack
    # the logic opens Mrxsh at the first clock edge after MODE moves, so the off read ends before it
    assert loopback.OFF_WINDOW[1] < first_edge
    assert loopback.ON_WINDOW[0] + slack >= test_on + 150e-9
    assert loopback.ON_WINDOW[1] <= stop + slack
