import os
import sys

import numpy as np

from measure.margin import read_columns


class SwingError(Exception):
    pass


def read_sweep(path):
    """Sweep value, differential input and differential output from a wrdata file."""
    data = read_columns(path, 3, SwingError)
    return data[:, 0], data[:, 1], data[:, 2]


def crossing(x, y, level):
    """x where y, falling through level between two samples, reaches it."""
    return x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])


def half_gain_swing(sweep, vid, vod):
    """Output swing a side over which the gain stays above half its value at zero output.

    The gain is d(vod)/d(vid), both taken against the sweep variable, so the input
    need not be monotonic in the sweep. Returns the swing a side, the gain at zero
    output and the differential output at the upper and lower half-gain points.
    """
    gain = np.gradient(vod, sweep) / np.gradient(vid, sweep)
    rising = np.nonzero((vod[:-1] < 0) & (vod[1:] >= 0))[0]
    if rising.size != 1:
        raise SwingError("the output does not cross zero exactly once going up")
    k = rising[0]
    fraction = -vod[k] / (vod[k + 1] - vod[k])
    a0 = gain[k] + fraction * (gain[k + 1] - gain[k])
    if not a0 > 0:
        raise SwingError(f"gain at zero output is {a0:.4g}, not positive")
    half = a0 / 2

    # walk out from the centre to the first sample under half gain
    upper = np.nonzero(gain[k + 1:] < half)[0]
    lower = np.nonzero(gain[:k + 1][::-1] < half)[0]
    if upper.size == 0:
        raise SwingError("the gain stays above half of A0 to the top of the sweep")
    if lower.size == 0:
        raise SwingError("the gain stays above half of A0 to the bottom of the sweep")
    j = k + 1 + upper[0]
    high = crossing(vod[j - 1:j + 1], gain[j - 1:j + 1], half)
    i = k - lower[0]
    low = crossing(vod[i:i + 2][::-1], gain[i:i + 2][::-1], half)
    return min(high, -low) / 2, a0, high, low


def main(arguments):
    if len(arguments) != 1 or "=" not in arguments[0]:
        print("usage: python3 -m measure.swing NAME=FILE", file=sys.stderr)
        return 2
    name, _, file = arguments[0].partition("=")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), file)
    try:
        swing, a0, high, low = half_gain_swing(*read_sweep(path))
    except SwingError as error:
        print(f"swing: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {swing:.4f}")
    print(f"{name.replace('_v', '_a0_db')} = {20 * np.log10(a0):.2f}")
    print(f"{name.replace('_v', '_high_v')} = {high / 2:.4f}")
    print(f"{name.replace('_v', '_low_v')} = {low / 2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
