"""Post script of the offset and isolation benches: input-referred offset from int1's drift in cal mode.

In cal mode the Cs1 input plates see vcm in p1, so over N cycles int1's
differential output moves by (Cs1/Ci1) * sum(vos - vref * d) with d = +1 or -1
the bit that drove the DAC in each p2. The offset follows from the drift and
the bits that were read. The offset bench counts the last cycles of its record.
The isolation bench reverses the input once, so the count is taken over the
last cycles before the reversal and again at the end.
"""

import os
import sys

import numpy as np

from measure.waves import WaveError, crossings, read_clocked, sample

VECTORS = ["clk", "dout", "out1", "vref", "vsupply"]
REVERSAL_VECTORS = ["clk", "dout", "out1", "vref", "vin", "vsupply"]
GAIN = 0.5          # Cs1 / Ci1
CYCLES = 10


def offset(path, cycles=CYCLES, gain=GAIN):
    """Input-referred offset in volts over the last cycles of the record."""
    waves, supply = read_clocked(path, VECTORS)
    half = supply / 2
    falls = crossings(waves["time"], waves["clk"], half, rising=False)
    if len(falls) < cycles + 2:
        raise WaveError(f"{len(falls)} clock cycles in the record, {cycles + 2} needed")
    return drift_offset(waves, check_run(falls[-cycles - 1:], "counted"), half, gain)


def offsets_reversed(path, cycles=CYCLES, gain=GAIN):
    """Input-referred offsets in volts with the input positive and then reversed."""
    waves, supply = read_clocked(path, REVERSAL_VECTORS)
    half = supply / 2
    falls = crossings(waves["time"], waves["clk"], half, rising=False)
    polarity = np.sign(sample(waves["time"], waves["vin"], falls))
    result = []
    for sign in (1, -1):
        edges = falls[polarity == sign]
        if len(edges) < cycles + 2:
            raise WaveError(f"{len(edges)} clock cycles with the input of sign {sign:+d}, {cycles + 2} needed")
        check_run(edges, f"{sign:+d} input")
        result.append(drift_offset(waves, edges[-cycles - 1:], half, gain))
    return result


def check_run(edges, what):
    steps = np.diff(edges)
    if np.any(steps > 1.5 * np.median(steps)):
        raise WaveError(f"the cycles of the {what} count are not one run")
    return edges


def drift_offset(waves, edges, half, gain):
    time = waves["time"]
    cycles = len(edges) - 1
    levels = sample(time, waves["dout"], edges[:-1])
    if np.any(np.abs(levels - half) < 0.8 * half):
        raise WaveError("dout is not at a logic level at a counted edge")
    bits = np.where(levels > half, 1.0, -1.0)
    vref = sample(time, waves["vref"], edges[:-1])
    drift = np.diff(sample(time, waves["out1"], edges[[0, -1]]))[0]
    return float(drift / (gain * cycles) + np.mean(vref * bits))


def main(argv):
    args = argv[1:]
    reversal = "--reversal" in args
    args = [arg for arg in args if arg != "--reversal"]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        if reversal:
            forward, reverse = offsets_reversed(os.path.join(folder, "isolation.dat"))
        else:
            forward = offset(os.path.join(folder, "offset.dat"))
    except (WaveError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {forward * 1e3:.4f}")
    if reversal:
        print(f"offset_reversed_mv = {reverse * 1e3:.4f}")
        print(f"cal_shift_mv = {abs(forward - reverse) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
