import numpy as np
import pytest

from meas import bias_kick
from meas.wrdata import BenchDataError


def response(time, tau, ring_hz=0.0):
    late = np.clip(time - bias_kick.KICK_S, 0, None)
    shape = np.exp(-late / tau)
    if ring_hz:
        shape = np.exp(-late / tau) * np.sin(2 * np.pi * ring_hz * late)
    return 0.5 + 1e-3 * shape


def test_damped_loop_decays_far():
    time = np.linspace(0, 21e-6, 20001)
    decay, rise = bias_kick.decay_db(time, response(time, 50e-9))
    assert rise == pytest.approx(50e-9, rel=0.05)
    assert decay > 80


def test_ringing_loop_decays_little():
    time = np.linspace(0, 21e-6, 20001)
    decay, _ = bias_kick.decay_db(time, response(time, 2e-6, ring_hz=2e6))
    assert decay < 20


def test_short_run_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(BenchDataError):
        bias_kick.decay_db(time, response(time, 200e-9))


def test_quiet_node_fails():
    time = np.linspace(0, 21e-6, 2001)
    with pytest.raises(BenchDataError):
        bias_kick.decay_db(time, np.full_like(time, 0.5))
