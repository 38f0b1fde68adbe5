"""Offset estimate of the calibration count on the ideal loop, for each window shape.

Prints the error of a plain count, of the accumulated running count (a ramp from
4096 down to 1) and of a symmetric triangle (1 to 2048 and back), for int1
starting at -0.8, 0 and +0.8 of full scale with a 0.8 mV offset.
"""

import numpy as np

FULL_SCALE = 0.6
CYCLES = 4096


def bits(x, cycles, state1, state2=0.0):
    out = np.empty(cycles)
    for k in range(cycles):
        out[k] = 1.0 if state2 >= 0 else -1.0
        state2 += 0.5 * (state1 - out[k])
        state1 += 0.5 * (x - out[k])
    return out


def main():
    windows = {
        "plain": np.ones(CYCLES),
        "ramp": np.arange(CYCLES, 0, -1.0),
        "symmetric": np.concatenate([np.arange(1, CYCLES // 2 + 1.0), np.arange(CYCLES // 2, 0, -1.0)]),
    }
    offset = 0.8e-3 / FULL_SCALE
    print("int1 start (FS)  " + "  ".join(f"{name:>12}" for name in windows) + "   (error, mV)")
    for start in (-0.8, 0.0, 0.8):
        stream = bits(offset, CYCLES, start)
        errors = [(w @ stream / w.sum() - offset) * FULL_SCALE * 1e3 for w in windows.values()]
        print(f"{start:+16.1f}  " + "  ".join(f"{e:+12.4f}" for e in errors))


if __name__ == "__main__":
    main()
