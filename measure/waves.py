"""Reading ngspice wrdata files and finding clock edges."""

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Return a dict of time and one array per name from an ngspice wrdata file.

    wrdata writes a time column before every vector, so a file of n vectors has
    2n columns and every even column must be the same time axis.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if not rows:
        raise WaveError(f"{path}: empty")
    width = 2 * len(names)
    try:
        data = np.array([[float(x) for x in row] for row in rows if len(row) == width])
    except ValueError:
        raise WaveError(f"{path}: a value is not a number") from None
    if len(data) != len(rows):
        raise WaveError(f"{path}: {len(rows) - len(data)} rows are not {width} columns wide")
    if len(data) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise WaveError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def read_clocked(path, names):
    """Waves of a clocked record and the supply level, read late in the record.

    names must hold "vsupply"; a supply under 1 V means the run never came up.
    """
    waves = read_wrdata(path, names)
    supply = float(np.median(waves["vsupply"][len(waves["time"]) // 2:]))
    if supply < 1.0:
        raise WaveError(f"supply reads {supply:.3f} V late in the record")
    return waves, supply


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def sample(time, wave, at):
    """Wave at the given times, linearly interpolated; all times must lie inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("a sampling time lies outside the record")
    return np.interp(at, time, wave)
