import os
import sys

import numpy as np


class MarginError(Exception):
    pass


def read_columns(path, count, error=MarginError):
    """Rows of an ngspice wrdata file written with wr_singlescale, as a float array."""
    if not os.path.isfile(path):
        raise error(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue  # vector names
                raise error(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != count:
                raise error(f"{path}:{number}: expected {count} columns, found {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise error(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: first column not increasing")
    return data


def read_loop(path):
    """Return frequency and complex loop gain from a wrdata file (frequency, real, imaginary)."""
    data = read_columns(path, 3)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise MarginError(f"{path}: frequency not positive")
    return frequency, data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop):
    """Phase margin in degrees and crossover in Hz at the first 0 dB crossing going down.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop
    gain sits near 0 degrees.
    """
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MarginError("loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MarginError("loop gain never crosses 0 dB")
    k = below[0]
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MarginError("loop gain starts near 180 degrees, so the feedback is positive")

    # interpolate on log magnitude against log frequency
    log_f = np.log10(frequency[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1]) if log_m[0] != log_m[1] else 0.0
    crossover = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + np.degrees(phase_at), crossover


def worst_margin(paths):
    """Lowest phase margin over the files, with its crossover and file."""
    results = []
    for path in paths:
        frequency, loop = read_loop(path)
        try:
            margin, crossover = phase_margin(frequency, loop)
        except MarginError as error:
            raise MarginError(f"{path}: {error}")
        results.append((margin, crossover, path))
    return min(results, key=lambda result: result[0])


def main(arguments):
    if not arguments:
        print("usage: python3 -m measure.margin NAME=FILE[,FILE...] ...", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for argument in arguments:
            name, _, files = argument.partition("=")
            if not name or not files:
                raise MarginError(f"bad argument {argument!r}, expected NAME=FILE[,FILE...]")
            paths = [os.path.join(folder, path) for path in files.split(",")]
            margin, crossover, path = worst_margin(paths)
            ugf_name = name.replace("pm_", "ugf_", 1).replace("_deg", "_mhz")
            print(f"{name} = {margin:.2f}")
            print(f"{ugf_name} = {crossover / 1e6:.3f}")
            print(f"{name.replace('_deg', '_from')}: {os.path.basename(path)}")
    except MarginError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
