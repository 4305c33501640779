import pytest

from meas import search_state
from meas.wrdata import BenchDataError


def write(tmp_path, text):
    path = tmp_path / "search_state.txt"
    path.write_text(text)
    return path


def test_receive_state_passes(tmp_path):
    search_state.check_receive(write(tmp_path, "1.08 1e-07 1.08 1.0799 8e-08 1e-07 2e-07\n"))


def test_isolate_state_fails(tmp_path):
    # reset held: both shunts on, Mrx off
    with pytest.raises(BenchDataError, match="grx"):
        search_state.check_receive(write(tmp_path, "1.2 0 1.2 0 1.2 0 0\n"))


def test_half_level_fails(tmp_path):
    with pytest.raises(BenchDataError, match="glb"):
        search_state.check_receive(write(tmp_path, "1.2 0 1.2 1.2 0 0.6 0\n"))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        search_state.check_receive(tmp_path / "none.txt")
    with pytest.raises(BenchDataError):
        search_state.check_receive(write(tmp_path, "1.2 0 1.2 1.2 0 0\n"))
    with pytest.raises(BenchDataError):
        search_state.check_receive(write(tmp_path, "1.2 0 1.2 x 0 0 0\n"))
    with pytest.raises(BenchDataError):
        search_state.check_receive(write(tmp_path, "0 0 0 0 0 0 0\n"))
