import pytest

from meas import kstab
from meas.wrdata import BenchDataError


def test_worst_code_in_either_order():
    assert kstab.worst_code({0: 3.0, 1: 1.2, 2: 5.0}) == (1, 1.2)
    assert kstab.worst_code({2: 5.0, 1: 1.2, 0: 3.0}) == (1, 1.2)
    assert kstab.worst_code({0: 0.8, 7: 2.0}) == (0, 0.8)


def test_no_code_fails():
    with pytest.raises(BenchDataError):
        kstab.worst_code({})
