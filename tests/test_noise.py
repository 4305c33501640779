import numpy as np
import pytest

from meas import noise
from meas.wrdata import BenchDataError


def test_noiseless_chain_is_0_db_at_290_k():
    assert noise.noise_figure_db(1e-9, 1e-9, 290 - 273.15) == pytest.approx(0, abs=1e-9)


def test_added_noise_equal_to_source_is_3_db():
    total = np.sqrt(2) * 1e-9
    assert noise.noise_figure_db(total, 1e-9, 290 - 273.15) == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_source_is_referred_to_290_k():
    # at 105 C the bench's source is hotter than 290 K, so the same added noise weighs less
    hot = 105.0
    source = 1e-9
    total = np.sqrt(2) * source
    reference = source**2 * 290 / (hot + 273.15)
    expected = 10 * np.log10(1 + source**2 / reference)
    assert noise.noise_figure_db(total, source, hot) == pytest.approx(expected, abs=1e-9)
    assert noise.noise_figure_db(total, source, hot) > noise.noise_figure_db(total, source, 16.85)


def test_impossible_inputs_fail():
    with pytest.raises(BenchDataError):
        noise.noise_figure_db(1e-9, 0.0, 27)
    with pytest.raises(BenchDataError):
        noise.noise_figure_db(1e-9, 2e-9, 27)


def test_read_and_share(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 2.45e9\nonoise_spectrum = 5e-9\nonoise_rant = 3e-9\n"
                    "onoise_rant_thermal = 3e-9\nonoise_xm1 = 4e-9\n")
    spectra = noise.read_spectra(path)
    parts = noise.shares(spectra)
    assert [name for name, _ in parts] == ["onoise_xm1", "onoise_rant"]
    assert parts[0][1] == pytest.approx(16 / 25)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        noise.read_spectra(tmp_path / "none.txt")
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = 5e-9\n")
    with pytest.raises(BenchDataError):
        noise.read_spectra(path)
    path.write_text("onoise_spectrum = 5e-9\nonoise_rant = nan\n")
    with pytest.raises(BenchDataError):
        noise.read_spectra(path)
    path.write_text("onoise_spectrum = 5e-9\nonoise_rant 3e-9\n")
    with pytest.raises(BenchDataError):
        noise.read_spectra(path)


def test_device_names_with_spaces_and_repeated_parts(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_spectrum = 5e-9\nonoise_rant = 3e-9\nonoise_rant_thermal = 3e-9\n"
                    "onoise_n.x1.nr1 = 2e-9\nonoise_n.x1.nr1_body thermal noise = 2e-9\n"
                    "onoise_n.x2.nmos = 3e-9\nonoise_n.x2.nmos_flicker = 0\nonoise_n.x2.nmos_flicker = 1e-12\n")
    parts = dict(noise.shares(noise.read_spectra(path)))
    assert set(parts) == {"onoise_rant", "onoise_n.x1.nr1", "onoise_n.x2.nmos"}
    assert parts["onoise_n.x1.nr1"] == pytest.approx(4 / 25)
