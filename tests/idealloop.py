"""Ideal second-order Boser-Wooley loop, the known answer for the measurement tests."""

import numpy as np


def bitstream(x, cycles, state1=0.0, state2=0.0):
    """Bits (0/1) of the ideal loop with both gains 0.5 for a constant input x in FS."""
    bits = np.empty(cycles)
    for k in range(cycles):
        d = 1.0 if state2 >= 0 else -1.0
        bits[k] = (d + 1) / 2
        state2 += 0.5 * (state1 - d)
        state1 += 0.5 * (x - d)
    return bits
