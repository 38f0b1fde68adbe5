import numpy as np
import pytest

from measure.sinc2 import decimate, error_pct, kernel
from tests.idealloop import bitstream


def test_kernel_is_triangle():
    weights = kernel(4)
    assert list(weights) == [1, 2, 3, 4, 3, 2, 1]


def test_ideal_loop_half_scale():
    for start in (0.0, 0.7, -0.9):
        bits = bitstream(0.5, 600, start, -start)[-256:]
        assert abs(decimate(bits) - 0.5) < 0.0005


def test_negative_input_keeps_sign():
    bits = bitstream(-0.25, 600)[-256:]
    assert decimate(bits) == pytest.approx(-0.25, abs=0.0005)


def test_weights_favour_the_middle():
    bits = np.zeros(255)
    bits[127] = 1
    centre = decimate(bits)
    bits = np.zeros(255)
    bits[0] = 1
    edge = decimate(bits)
    assert centre > edge
    assert decimate(np.ones(255)) == 1.0


def test_plus_minus_one_accepted():
    bits = bitstream(0.5, 600)[-256:]
    assert decimate(2 * bits - 1) == decimate(bits)


def test_error_pct_sign_and_scale():
    assert error_pct(0.51, 0.5) == pytest.approx(1.0)
    assert error_pct(0.49, 0.5) == pytest.approx(-1.0)


@pytest.mark.parametrize("bits", [np.ones(100), np.array([0, 1, 2] * 100), np.ones((2, 255))])
def test_bad_streams_fail(bits):
    with pytest.raises(ValueError):
        decimate(bits)
