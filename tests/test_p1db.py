import math

import numpy as np
import pytest

from meas import p1db
from meas.wrdata import BenchDataError

CASES = "tests/cases"
FREQUENCY = 2.45e9


def uneven_time(stop, seed=7):
    # simulator-like steps of 3 to 9 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(3e-12, 9e-12, int(stop / 3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_fundamental_amplitude_and_phase():
    time = uneven_time(10e-9)
    wave = 0.3 + 0.7 * np.cos(2 * np.pi * FREQUENCY * time + 0.5)
    # a start-up burst that the window must skip
    wave = wave + 2.0 * np.exp(-time / 0.3e-9)
    value = p1db.fundamental(time, wave, FREQUENCY, 5e-9)
    assert abs(value) == pytest.approx(0.7, rel=2e-3)
    # phase is taken from the window's start, so compare two waves on the same record
    reference = p1db.fundamental(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, 5e-9)
    assert np.angle(value / reference) == pytest.approx(0.5, abs=5e-3)


def test_fundamental_ignores_the_third_harmonic():
    time = uneven_time(6e-9)
    wave = np.sin(2 * np.pi * FREQUENCY * time) + 0.4 * np.sin(6 * np.pi * FREQUENCY * time)
    assert abs(p1db.fundamental(time, wave, FREQUENCY, 2e-9)) == pytest.approx(1.0, rel=2e-3)


def test_fundamental_of_a_short_record_fails():
    time = uneven_time(5.5e-9)
    with pytest.raises(BenchDataError):
        p1db.fundamental(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 5e-9)


def test_available_power():
    assert p1db.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0)
    assert p1db.available_dbm(2 * math.sqrt(8 * 50 * 1e-3)) == pytest.approx(6.0206)


def amplitudes_for(levels, compression_db, offset_db=-7.0):
    return 10 ** ((np.asarray(levels) + offset_db - np.asarray(compression_db)) / 20)


def test_p1db_known_answer():
    levels = [0, 2, 4, 6, 8]
    amplitudes = amplitudes_for(levels, [0, 0.2, 0.6, 1.4, 3.0])
    assert p1db.p1db_dbm(levels, amplitudes) == pytest.approx(5.0)


def test_p1db_takes_the_first_crossing():
    levels = [0, 2, 4, 6, 8]
    early = amplitudes_for(levels, [0, 0.5, 1.5, 0.8, 2.0])
    late = amplitudes_for(levels, [0, 0.5, 0.8, 1.5, 2.0])
    assert p1db.p1db_dbm(levels, early) == pytest.approx(3.0)
    assert p1db.p1db_dbm(levels, late) == pytest.approx(4 + 2 * 0.2 / 0.7)


def test_p1db_never_compressed_fails():
    levels = [0, 2, 4, 6]
    with pytest.raises(BenchDataError):
        p1db.p1db_dbm(levels, amplitudes_for(levels, [0, 0.1, 0.3, 0.9]))


def test_p1db_compressed_from_the_start_fails():
    levels = [0, 2, 4]
    with pytest.raises(BenchDataError):
        p1db.p1db_dbm(levels, amplitudes_for(levels, [0, 1.2, 3.0]))


@pytest.mark.parametrize("levels, amplitudes", [
    ([0, 2, 2, 6], [1, 1, 1, 1]),
    ([6, 4, 2, 0], [1, 1, 1, 1]),
    ([0, 2, 4], [1, 1]),
    ([0, 2], [1, 1]),
    ([0, 2, 4], [1, float("nan"), 1]),
    ([0, 2, 4], [1, 0, 1]),
])
def test_p1db_bad_input_fails(levels, amplitudes):
    with pytest.raises(BenchDataError):
        p1db.p1db_dbm(levels, amplitudes)


def write_run(path, level_dbm, compression_db):
    time = np.arange(0, 10e-9, 6.4e-12)
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    out = 0.45 * emf * 10 ** (-compression_db / 20)
    rows = np.column_stack([time, emf * np.sin(2 * np.pi * FREQUENCY * time),
                            time, out * np.sin(2 * np.pi * FREQUENCY * time - 0.3)])
    np.savetxt(path, rows, fmt="%.9e")


def test_sweep_from_files(monkeypatch, capsys, tmp_path):
    for level, compression in [(-4, 0.0), (0, 0.1), (4, 0.5), (8, 1.5), (12, 3.0)]:
        write_run(tmp_path / f"p1db_{level}.txt", level, compression)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    p1db.main()
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "p1db_dbm"
    assert float(value) == pytest.approx(4 + 4 * 0.5, abs=0.01)


def test_garbled_run_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", f"{CASES}/p1db_garbled")
    with pytest.raises(BenchDataError):
        p1db.main()


def test_no_runs_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchDataError):
        p1db.main()
