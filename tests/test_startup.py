import numpy as np
import pytest

from measure.startup import settle_time


def test_settles_at_first_lasting_entry():
    times = np.arange(10.0)
    wave = np.array([1.0, 0.5, 0.01, 0.3, 0.0, 0.01, 0.0, 0.0, -0.01, 0.0])
    assert settle_time(times, [wave], 0.0, 0.02) == 4.0


def test_latest_of_two_waves_counts_in_both_orders():
    times = np.arange(6.0)
    early = np.array([1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    late = np.array([1.0, 1.0, 1.0, 0.0, 0.0, 0.0])
    assert settle_time(times, [early, late], 0.0, 0.02) == 3.0
    assert settle_time(times, [late, early], 0.0, 0.02) == 3.0


def test_band_is_two_sided():
    times = np.arange(4.0)
    assert settle_time(times, [np.array([0.0, -0.5, 0.0, 0.0])], 0.0, 0.02) == 2.0


def test_never_settled():
    times = np.arange(4.0)
    assert settle_time(times, [np.array([0.0, 0.0, 0.0, 0.5])], 0.0, 0.02) is None


def test_bad_input():
    with pytest.raises(ValueError):
        settle_time([], [], 0.0, 0.02)
    with pytest.raises(ValueError):
        settle_time(np.arange(3.0), [np.zeros(2)], 0.0, 0.02)
