import argparse
import os
import sys

import numpy as np

from measure.margin import MarginError, read_columns, read_loop


class NoiseError(Exception):
    pass


def read_density(path):
    """Frequency and noise density from a wrdata file of one noise spectrum."""
    data = read_columns(path, 2, NoiseError)
    if data[0, 0] <= 0 or np.any(data[:, 1] < 0):
        raise NoiseError(f"{path}: frequency or density not positive")
    return data[:, 0], data[:, 1]


def white_density(frequency, density, low, high):
    """RMS density over low to high, the root of the mean power density in that band."""
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise NoiseError(f"the spectrum does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = np.trapezoid(density[inside] ** 2, frequency[inside])
    return np.sqrt(power / (frequency[inside][-1] - frequency[inside][0]))


def noise_bandwidth(frequency, loop):
    """Noise bandwidth of the closed loop T/(1+T), normalised to its low-frequency value.

    Far above the crossing a measured T stops falling and levels out on feedthrough,
    which is no loop gain. The integral stops at the lowest |T| above the crossing,
    where the closed loop must be 20 dB down.
    """
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise NoiseError("loop gain is below 0 dB at the lowest frequency")
    if loop[0].real <= 0:
        raise NoiseError("loop gain starts near 180 degrees, so the feedback is positive")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise NoiseError("loop gain never crosses 0 dB")
    end = below[0] + int(np.argmin(magnitude[below[0]:])) + 1
    closed = np.abs(loop / (1 + loop)) ** 2
    if closed[end - 1] > 1e-2 * closed[0]:
        raise NoiseError("the closed loop has not rolled off by the highest frequency")
    return np.trapezoid(closed[:end], frequency[:end]) / closed[0]


def sampled_noise(white, bandwidth, oversampling):
    """Input-referred noise in the signal band after sampling once a cycle.

    The sampled white noise folds evenly into the first Nyquist band, of which the
    signal band is 1/oversampling.
    """
    return np.sqrt(white ** 2 * bandwidth / oversampling)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("density", help="wrdata file of the input-referred noise density")
    parser.add_argument("loop", help="wrdata file of the loop gain")
    parser.add_argument("--low", type=float, default=1e6, help="white band start, Hz")
    parser.add_argument("--high", type=float, default=10e6, help="white band end, Hz")
    parser.add_argument("--osr", type=float, default=128)
    options = parser.parse_args(arguments)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        white = white_density(*read_density(os.path.join(folder, options.density)),
                              options.low, options.high)
        try:
            bandwidth = noise_bandwidth(*read_loop(os.path.join(folder, options.loop)))
        except MarginError as error:
            raise NoiseError(str(error))
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"white_nv = {white * 1e9:.3f}")
    print(f"nbw_mhz = {bandwidth / 1e6:.3f}")
    print(f"sampled_noise_uv = {sampled_noise(white, bandwidth, options.osr) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
