import math
import shutil

import numpy as np
import pytest

from meas import sparams
from meas.wrdata import BenchDataError

CASES = "tests/cases"


def series_resistor_drives(resistance, emf=1.0):
    # port voltages of a series resistor between two Z0 ports, port 1 then port 2 driven
    near = emf * (resistance + 50) / (resistance + 100)
    far = emf * 50 / (resistance + 100)
    return [np.array([[near, far]]), np.array([[far, near]])]


def test_series_resistor_known_answer():
    s = sparams.s_matrix(series_resistor_drives(100.0))
    assert s.shape == (1, 2, 2)
    assert s[0, 0, 0] == pytest.approx(0.5)
    assert s[0, 1, 0] == pytest.approx(0.5)
    assert s[0, 0, 1] == pytest.approx(0.5)
    assert s[0, 1, 1] == pytest.approx(0.5)


def test_emf_scales_out():
    s = sparams.s_matrix(series_resistor_drives(30.0, emf=2.0), emf=2.0)
    assert s[0, 1, 0] == pytest.approx(100 / 130)
    assert s[0, 0, 0] == pytest.approx(30 / 130)


def test_drives_of_unequal_shape_fail():
    drives = series_resistor_drives(100.0)
    drives[1] = np.zeros((2, 2))
    with pytest.raises(BenchDataError):
        sparams.s_matrix(drives)


def make_thru(frequency, s21, s31):
    s = np.zeros((len(frequency), 3, 3), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    s[:, 2, 0] = s[:, 0, 2] = s31
    return sparams.network(frequency, s)


def test_worst_loss_and_isolation_in_both_orders():
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    rising = make_thru(frequency, [0.9, 0.8, 0.7], [0.01, 0.02, 0.04])
    falling = make_thru(frequency, [0.7, 0.8, 0.9], [0.04, 0.02, 0.01])
    for net in (rising, falling):
        assert sparams.loss_db(net, 1, 0)[1] == pytest.approx(-20 * math.log10(0.7))
        assert sparams.loss_db(net, 2, 0)[0] == pytest.approx(-20 * math.log10(0.04))


def test_points_outside_the_band_are_ignored():
    frequency = np.array([2.30e9, 2.40e9, 2.48e9, 2.60e9])
    net = make_thru(frequency, [0.1, 0.9, 0.8, 0.1], [0.5, 0.01, 0.02, 0.5])
    assert sparams.loss_db(net, 1, 0)[1] == pytest.approx(-20 * math.log10(0.8))
    assert sparams.loss_db(net, 2, 0)[0] == pytest.approx(-20 * math.log10(0.02))


def test_sweep_short_of_the_band_fails():
    net = make_thru(np.array([2.40e9, 2.44e9]), [0.9, 0.9], [0.01, 0.01])
    with pytest.raises(BenchDataError):
        sparams.loss_db(net, 1, 0)


def test_rollett_of_matched_attenuator():
    s = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    k, delta = sparams.rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_of_unstable_amplifier():
    s = np.array([[[0.9, 0.2], [2.0, 0.9]]], dtype=complex)
    k, delta = sparams.rollett(s)
    assert k[0] == pytest.approx(-0.4519 / 0.8)
    assert delta[0] == pytest.approx(0.41)


def test_rollett_takes_a_network():
    s = np.array([[[0, 0.5], [0.5, 0]]] * 2, dtype=complex)
    k, _ = sparams.rollett(sparams.network([1e9, 2e9], s))
    assert k == pytest.approx([2.125, 2.125])


def test_unilateral_fails():
    with pytest.raises(BenchDataError):
        sparams.rollett(np.array([[[0.1, 0], [3.0, 0.1]]], dtype=complex))


def test_k_min_in_both_orders_and_inside_the_range():
    frequency = np.array([0.05e9, 0.1e9, 5e9, 10e9, 20e9])
    stable = [[0, 0.5], [0.5, 0]]          # K 2.125
    marginal = [[0.5, 0.5], [0.5, 0.5]]    # K 1.0
    for order in ([stable, marginal, stable], [stable, stable, marginal]):
        s = np.array([marginal] + order + [marginal], dtype=complex)
        s[0] = s[-1] = [[0.9, 0.2], [2.0, 0.9]]
        assert sparams.k_min(frequency, s) == pytest.approx(1.0)


def test_k_min_range_not_covered_fails():
    s = np.array([[[0, 0.5], [0.5, 0]]] * 2, dtype=complex)
    with pytest.raises(BenchDataError):
        sparams.k_min([0.1e9, 5e9], s)


def test_bench_output(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", f"{CASES}/sparams_band")
    sparams.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["il_db"]) == pytest.approx(-20 * math.log10(0.4), abs=1e-3)
    assert float(printed["iso_db"]) == pytest.approx(-20 * math.log10(0.02), abs=1e-2)


def test_garbled_file_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", f"{CASES}/sparams_garbled")
    with pytest.raises(BenchDataError):
        sparams.main()


def test_missing_file_fails(monkeypatch, tmp_path):
    for name in ("sp_tx.txt", "sp_ant.txt"):
        shutil.copy(f"{CASES}/sparams_band/{name}", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchDataError):
        sparams.main()
