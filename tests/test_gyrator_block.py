import numpy as np
import pytest

from meas import gyrator_block as gb
from meas.wrdata import BenchDataError


def parallel_tank(freq, resistance=220.0, inductance=14e-9, capacitance=0.3e-12):
    omega = 2 * np.pi * freq
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_resonance_and_capacitance_of_a_known_tank():
    freq = np.linspace(0.5e9, 8e9, 751)
    impedance = parallel_tank(freq)
    expected = 1 / (2 * np.pi * np.sqrt(14e-9 * 0.3e-12))
    f0 = gb.resonance(freq, impedance)
    assert f0 == pytest.approx(expected, rel=2e-3)
    assert gb.capacitance(freq, impedance, f0) == pytest.approx(0.3e-12, rel=1e-3)


def test_capacitance_tells_a_factor_of_two():
    freq = np.linspace(0.5e9, 8e9, 751)
    impedance = parallel_tank(freq, inductance=7e-9, capacitance=0.6e-12)
    f0 = gb.resonance(freq, impedance)
    assert gb.capacitance(freq, impedance, f0) == pytest.approx(0.6e-12, rel=1e-3)


def test_no_resonance_fails():
    freq = np.linspace(0.5e9, 8e9, 100)
    with pytest.raises(BenchDataError):
        gb.resonance(freq, 100 / (1 + 1j * freq / 1e9))


def test_cover_in_both_orders_and_sign():
    assert gb.cover({0: 2.0e9, 7: 3.0e9}) == pytest.approx(0.45e9)
    assert gb.cover({0: 3.0e9, 7: 2.0e9}) == pytest.approx(0.45e9)
    assert gb.cover({0: 1.2e9, 7: 2.1e9}) == pytest.approx(-0.35e9)
    assert gb.nearest_code({0: 2.3e9, 1: 2.5e9, 2: 2.44e9}) == 2
    assert gb.nearest_code({0: 2.44e9, 1: 2.5e9, 2: 2.3e9}) == 0


def test_noise_share_of_a_known_current():
    # a current of 4kT times 24.2 mS adds exactly one to the noise factor
    density = 4 * gb.BOLTZMANN * 290 * 0.0242
    assert gb.noise_share(density) == pytest.approx(1.0, rel=1e-3)


def test_gyrator_noise_takes_only_device_totals(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(
        "onoise_spectrum = 5e-9\n"
        "onoise_n.xg.xm1.nsg13_lv_nmos = 3e-9\n"
        "onoise_n.xg.xm1.nsg13_lv_nmos_idid = 2.9e-9\n"
        "onoise_n.xg.xrcs.nr1 = 4e-9\n"
        "onoise_n.xg.xrcs.nr1_body thermal noise = 4e-9\n"
        "onoise_n.xfeed.nr1 = 7e-9\n")
    spectra = gb.read_spectra(path)
    assert gb.gyrator_noise(spectra) == pytest.approx(25e-18)


def test_garbled_or_missing_noise_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = 5e-9\nonoise_n.xg.xm1.nsg13_lv_nmos = what\n")
    with pytest.raises(BenchDataError):
        gb.read_spectra(path)
    with pytest.raises(BenchDataError):
        gb.read_spectra(tmp_path / "absent.txt")
    path.write_text("onoise_spectrum = 5e-9\nonoise_n.xfeed.nr1 = 7e-9\n")
    with pytest.raises(BenchDataError):
        gb.gyrator_noise(gb.read_spectra(path))
