"""Start-up time: when a set of sampled waves enters a band and stays there."""

import numpy as np


def settle_time(times, waves, target, tolerance):
    """First sample time after which every wave stays within target +- tolerance.

    Returns None when the last sample of some wave is still outside the band.
    """
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no samples")
    inside = np.ones(times.size, dtype=bool)
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != times.shape:
            raise ValueError("a wave and the sample times differ in length")
        inside &= np.abs(wave - target) <= tolerance
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return float(times[0])
    return float(times[outside[-1] + 1])
