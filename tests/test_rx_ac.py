import numpy as np
import pytest

from meas import rx_ac
from meas.wrdata import BenchDataError


def rlc(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def test_tank_of_known_rlc():
    capacitance, inductance, resistance = 350e-15, 12e-9, 320.0
    frequency = np.linspace(1.2e9, 4.5e9, 3301)
    centre, rp, quality, c1 = rx_ac.tank(frequency, rlc(frequency, resistance, inductance, capacitance))
    expected_centre = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    assert centre == pytest.approx(expected_centre, rel=1e-3)
    assert rp == pytest.approx(resistance, rel=1e-3)
    assert quality == pytest.approx(resistance * 2 * np.pi * expected_centre * capacitance, rel=1e-2)
    assert c1 == pytest.approx(capacitance, rel=1e-2)


def test_peak_refines_between_points():
    frequency = np.linspace(2.0e9, 3.0e9, 11)
    magnitude = 5 - ((frequency - 2.437e9) / 1e8) ** 2
    centre, height = rx_ac.peak(frequency, magnitude)
    assert centre == pytest.approx(2.437e9, rel=1e-6)
    assert height == pytest.approx(5, rel=1e-6)


def test_peak_at_edge_fails():
    frequency = np.linspace(2.0e9, 3.0e9, 11)
    with pytest.raises(BenchDataError):
        rx_ac.peak(frequency, frequency)
    with pytest.raises(BenchDataError):
        rx_ac.peak(frequency, -frequency)


def test_gain_is_from_half_the_emf():
    assert rx_ac.voltage_gain(np.array([1.5 + 0j]))[0] == pytest.approx(3.0)
    assert rx_ac.voltage_gain(np.array([0.25j]), emf=0.1)[0] == pytest.approx(5.0)


def test_s11_of_matched_open_and_short_ports():
    assert rx_ac.s11(0.5) == pytest.approx(0)
    assert rx_ac.s11(1.0) == pytest.approx(1)
    assert rx_ac.s11(0.0) == pytest.approx(-1)


def test_cover_takes_the_nearer_side_in_either_order():
    assert rx_ac.cover_mhz([2.0e9, 3.05e9]) == pytest.approx(450)
    assert rx_ac.cover_mhz([3.05e9, 2.3e9, 2.6e9]) == pytest.approx(150)
    assert rx_ac.cover_mhz([2.5e9, 3.0e9]) == pytest.approx(-50)
    assert rx_ac.cover_mhz([2.0e9, 2.4e9]) == pytest.approx(-50)


def test_cover_needs_finite_centres():
    with pytest.raises(BenchDataError):
        rx_ac.cover_mhz([2.0e9, np.nan])


def test_picked_code_file(tmp_path):
    (tmp_path / "pick.txt").write_text("5\n")
    assert rx_ac.read_code(tmp_path, "pick.txt") == 5
    (tmp_path / "pick.txt").write_text("9\n")
    with pytest.raises(BenchDataError):
        rx_ac.read_code(tmp_path, "pick.txt")
    (tmp_path / "pick.txt").write_text("three\n")
    with pytest.raises(BenchDataError):
        rx_ac.read_code(tmp_path, "pick.txt")
    with pytest.raises(BenchDataError):
        rx_ac.read_code(tmp_path, "missing.txt")


def test_regions_of_devices(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("n.a.nsg13_lv_nmos 0.4 0.1 0.6 0.45 1e-3\n"
                    "n.b.nsg13_lv_pmos -0.05 -0.12 -0.7 -0.4 -2e-4\n"
                    "n.c.nsg13_lv_nmos 0.3 0.05 0.35 0.45 1e-6\n"
                    "n.d.nsg13_lv_nmos 0.0 0.1 0.0 0.45 1e-15\n")
    found = rx_ac.regions(path)
    assert [region for _, region, _ in found] == ["saturation", "triode", "weak inversion", "off"]
    assert found[0][2] == pytest.approx(0.3)
    assert found[1][2] == pytest.approx(-0.07)


def test_regions_of_garbled_file_fail(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("n.a.nsg13_lv_nmos 0.4 0.1 0.6\n")
    with pytest.raises(BenchDataError):
        rx_ac.regions(path)
    path.write_text("n.a.nsg13_lv_nmos 0.4 x 0.6 0.4 1e-3\n")
    with pytest.raises(BenchDataError):
        rx_ac.regions(path)
    with pytest.raises(BenchDataError):
        rx_ac.regions(tmp_path / "none.txt")


def test_parallel_of_resistor_and_capacitor():
    frequency, resistance, capacitance = 2.48e9, 44.0, 0.8e-12
    impedance = 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)
    found_r, found_c = rx_ac.parallel(frequency, impedance)
    assert found_r == pytest.approx(resistance, rel=1e-9)
    assert found_c == pytest.approx(capacitance, rel=1e-9)


def test_parallel_needs_a_real_part():
    with pytest.raises(BenchDataError):
        rx_ac.parallel(2.48e9, -10 - 5j)


def test_drain_pole_of_rc_node():
    frequency, resistance, capacitance = 2.45e9, 225.0, 0.17e-12
    impedance = 1 / (1 / resistance + 2j * np.pi * frequency * capacitance)
    assert rx_ac.pole_hz(frequency, impedance) == pytest.approx(1 / (2 * np.pi * resistance * capacitance), rel=1e-9)


def test_drain_pole_needs_a_capacitive_node():
    with pytest.raises(BenchDataError):
        rx_ac.pole_hz(2.45e9, 1 / (1 / 225.0 - 1e-3j))
