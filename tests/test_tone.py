import numpy as np
import pytest

from meas import tone
from meas.wrdata import BenchDataError


def record(gain, phase=0.7, emf=2e-3):
    time = np.linspace(420e-9, 460e-9, 8001)
    source = emf * np.sin(2 * np.pi * tone.FREQUENCY_HZ * time)
    output = 0.35 + gain * emf / 2 * np.sin(2 * np.pi * tone.FREQUENCY_HZ * time + phase)
    return time, source, output


def test_known_gain_from_half_the_emf():
    time, source, output = record(10 ** (12 / 20))
    assert tone.gain_db(time, source, output, 440e-9) == pytest.approx(12, abs=0.01)


def test_loss_is_negative():
    time, source, output = record(0.5)
    assert tone.gain_db(time, source, output, 440e-9) == pytest.approx(-6.02, abs=0.01)


def test_silent_source_or_short_record_fails():
    time, source, output = record(3)
    with pytest.raises(BenchDataError):
        tone.gain_db(time, np.zeros_like(source), output, 440e-9)
    with pytest.raises(BenchDataError):
        tone.gain_db(time, source, output, 459.5e-9)
