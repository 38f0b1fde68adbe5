"""Measurement of the modulator bench's record: decimated DC value, its error, power and start-up time.

Reads modulator.dat, written by the deck with wrdata, from $SIGNOFF_DIR (or the
folder given as the first argument). The counted cycles are the 256 that follow
start-up, and the power is the supply charge over those cycles. Each counted
bit must match the DAC drive (rp for a one, rn for a zero) in the p2 phase that
follows it.
"""

import os
import sys

import numpy as np

from measure.sinc2 import decimate, error_pct
from measure.startup import settle_time
from measure.waves import WaveError, crossings, read_clocked, sample

VECTORS = ["clk", "dout", "dacp", "dacn", "cm1", "cm2", "vin", "vref", "vcm", "vsupply", "qsupply"]
COUNTED = 256
CM_TOLERANCE = 0.020


class StartupError(WaveError):
    def __init__(self, record):
        super().__init__(f"the common modes were not within {CM_TOLERANCE * 1e3:.0f} mV of vcm "
                         f"at the end of the record")
        self.record = record


def measure(path, counted=COUNTED):
    waves, supply = read_clocked(path, VECTORS)
    time = waves["time"]
    half = supply / 2

    # common modes at every clock edge
    falls = crossings(time, waves["clk"], half, rising=False)
    rises = crossings(time, waves["clk"], half, rising=True)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size == 0:
        raise WaveError("the clock never crosses half the supply")
    target = sample(time, waves["vcm"], edges)
    offsets = [sample(time, waves[name], edges) - target for name in ("cm1", "cm2")]
    settled = settle_time(edges, offsets, 0.0, CM_TOLERANCE)
    if settled is None:
        raise StartupError(float(time[-1]))

    # counted bits at clk fall, from the first fall after start-up
    after = falls[falls > settled]
    if len(after) < counted + 1:
        raise WaveError(f"{len(after)} clock cycles after start-up at {settled * 1e6:.3f} us, "
                        f"{counted + 1} needed")
    counted_at = after[:counted]
    levels = sample(time, waves["dout"], counted_at)
    undecided = np.abs(levels - half) > 0.4 * supply
    if not np.all(undecided):
        raise WaveError(f"dout is not at a logic level at {np.count_nonzero(~undecided)} counted edges")
    bits = (levels > half).astype(float)

    # the bit read at clk fall must be the one that drives the DAC in the next p2
    period = np.median(np.diff(falls))
    in_p2 = counted_at + period / 4
    dacp = sample(time, waves["dacp"], in_p2) > half
    dacn = sample(time, waves["dacn"], in_p2) > half
    wrong = np.count_nonzero((dacp != (bits > 0)) | (dacn == dacp))
    if wrong:
        raise WaveError(f"the DAC drive in p2 differs from the bit read at clk fall in {wrong} counted cycles")
    value = decimate(bits)
    vin = sample(time, waves["vin"], counted_at).mean()
    vref = sample(time, waves["vref"], counted_at).mean()
    if vref <= 0:
        raise WaveError(f"reference reads {vref:.3f} V")
    ideal = vin / vref

    # supply charge over the counted cycles
    window = after[[0, counted]]
    charge = np.diff(sample(time, waves["qsupply"], window))[0]
    power = charge / np.diff(window)[0] * sample(time, waves["vsupply"], window).mean()

    return {
        "dc_value": value,
        "dc_ideal": ideal,
        "dc_error_pct": abs(error_pct(value, ideal)),
        "ones_fraction": float(bits.mean()),
        "power_mw": float(power) * 1e3,
        "startup_us": settled * 1e6,
    }


def report(folder):
    """Print the figures of the record in folder; returns the exit status and the result."""
    try:
        result = measure(os.path.join(folder, "modulator.dat"))
    except StartupError as error:
        # the record length is a lower bound, so the start-up row still fails
        print(f"modulator: {error}; start-up printed as the record length", file=sys.stderr)
        print(f"startup_us = {error.record * 1e6:.4g}")
        return 1, None
    except (WaveError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1, None
    for name in ("dc_value", "dc_ideal", "dc_error_pct", "ones_fraction"):
        print(f"{name} = {result[name]:.6g}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"startup_us = {result['startup_us']:.4g}", flush=True)
    return 0, result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modulator: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    return report(folder)[0]


if __name__ == "__main__":
    sys.exit(main(sys.argv))
