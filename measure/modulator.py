"""Post script of the modulator bench: decimated DC value, its error and start-up time.

Reads modulator.dat, written by the deck with wrdata, from $SIGNOFF_DIR (or the
folder given as the first argument).
"""

import os
import sys

import numpy as np

from measure.sinc2 import decimate, error_pct
from measure.startup import settle_time
from measure.waves import WaveError, crossings, read_clocked, sample

VECTORS = ["clk", "dout", "cm1", "cm2", "vin", "vref", "vcm", "vsupply"]
COUNTED = 256
CM_TOLERANCE = 0.020


def measure(path, counted=COUNTED):
    waves, supply = read_clocked(path, VECTORS)
    time = waves["time"]
    half = supply / 2

    # counted bits at clk fall
    falls = crossings(time, waves["clk"], half, rising=False)
    if len(falls) < counted:
        raise WaveError(f"{len(falls)} clock cycles in the record, fewer than {counted}")
    counted_at = falls[-counted:]
    levels = sample(time, waves["dout"], counted_at)
    undecided = np.abs(levels - half) > 0.4 * supply
    if not np.all(undecided):
        raise WaveError(f"dout is not at a logic level at {np.count_nonzero(~undecided)} counted edges")
    bits = (levels > half).astype(float)
    value = decimate(bits)
    vin = sample(time, waves["vin"], counted_at).mean()
    vref = sample(time, waves["vref"], counted_at).mean()
    if vref <= 0:
        raise WaveError(f"reference reads {vref:.3f} V")
    ideal = vin / vref

    # common modes at every clock edge
    rises = crossings(time, waves["clk"], half, rising=True)
    edges = np.sort(np.concatenate([rises, falls]))
    target = sample(time, waves["vcm"], edges)
    offsets = [sample(time, waves[name], edges) - target for name in ("cm1", "cm2")]
    settled = settle_time(edges, offsets, 0.0, CM_TOLERANCE)

    return {
        "dc_value": value,
        "dc_ideal": ideal,
        "dc_error_pct": abs(error_pct(value, ideal)),
        "ones_fraction": float(bits.mean()),
        "startup_us": None if settled is None else settled * 1e6,
        "record_us": float(time[-1]) * 1e6,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modulator: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        result = measure(os.path.join(folder, "modulator.dat"))
    except (WaveError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    for name in ("dc_value", "dc_ideal", "dc_error_pct", "ones_fraction"):
        print(f"{name} = {result[name]:.6g}")
    startup = result["startup_us"]
    if startup is None:
        # a lower bound, so the row still fails
        startup = result["record_us"]
        print(f"modulator: the common modes were not within {CM_TOLERANCE * 1e3:.0f} mV of vcm "
              f"at the end of the record; start-up printed as the record length")
    print(f"startup_us = {startup:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
