"""Sinc2 decimation of a 1-bit stream and its DC error."""

import numpy as np

RATIO = 128


def kernel(ratio=RATIO):
    """Triangular sinc2 weights, 2*ratio - 1 taps."""
    return np.convolve(np.ones(ratio), np.ones(ratio))


def decimate(bits, ratio=RATIO):
    """Sinc2 output at the end of the stream, as a fraction of full scale.

    bits holds 0 and 1 (or -1 and +1); 1 stands for +FS. The stream must hold at
    least one kernel length.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise ValueError("bits must be one-dimensional")
    values = set(np.unique(bits).tolist())
    if not values <= {0.0, 1.0} and not values <= {-1.0, 1.0}:
        raise ValueError(f"bits hold values other than 0/1 or -1/+1: {sorted(values)[:4]}")
    if values <= {0.0, 1.0}:
        bits = 2 * bits - 1
    weights = kernel(ratio)
    if len(bits) < len(weights):
        raise ValueError(f"{len(bits)} bits, fewer than the {len(weights)} taps of the filter")
    return float(weights @ bits[-len(weights):] / weights.sum())


def error_pct(value, ideal):
    """Error of a decimated value against the ideal, in percent of full scale."""
    return 100.0 * (value - ideal)
