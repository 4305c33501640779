import numpy as np
import pytest

from meas import decay
from meas.wrdata import BenchDataError


def ringing(tau, amplitude=0.03, level=0.6):
    time = np.linspace(0, 34e-9, 6801)
    after = np.clip(time - decay.KICK_S, 0, None)
    wave = level + (time >= decay.KICK_S) * amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * 2.45e9 * after)
    return time, wave


def test_known_decay_rate():
    # an envelope exp(-t/tau) falls 20 log10(e) * 20 ns / tau between the windows' starts
    tau = 4e-9
    time, wave = ringing(tau)
    expected = 20 * np.log10(np.e) * (20e-9 / tau)
    assert decay.decay_db(time, wave) == pytest.approx(expected, abs=0.3)


def test_growing_ringing_is_negative():
    time, wave = ringing(-20e-9, amplitude=1e-3)
    assert decay.decay_db(time, wave) < 0


def test_late_swing_below_the_floor():
    time, wave = ringing(0.2e-9)
    early = np.abs(wave - 0.6)[(time >= decay.KICK_S) & (time <= decay.KICK_S + 4e-9)].max()
    assert decay.decay_db(time, wave) == pytest.approx(20 * np.log10(early / decay.FLOOR_V), abs=1e-6)


def test_no_kick_fails():
    time = np.linspace(0, 34e-9, 3401)
    with pytest.raises(BenchDataError):
        decay.decay_db(time, np.full_like(time, 0.6))


def test_short_or_garbled_record_fails():
    time, wave = ringing(1e-9)
    with pytest.raises(BenchDataError):
        decay.decay_db(time[: len(time) // 2], wave[: len(time) // 2])
    with pytest.raises(BenchDataError):
        decay.decay_db(time[::-1], wave)
    with pytest.raises(BenchDataError):
        decay.decay_db(time, wave[:-1])
