"""Sampled SFDR from one held sample a clock cycle, by a coherent FFT."""

import argparse
import os
import sys

import numpy as np


class SampleError(Exception):
    pass


def read_samples(path):
    """Return the sample column of a wrdata file (time, value, with a header line)."""
    if not os.path.isfile(path):
        raise SampleError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise SampleError(f"{path}: empty")
    if lines[0] and not _is_number(lines[0][0]):
        lines = lines[1:]
    if not lines:
        raise SampleError(f"{path}: header but no samples")
    values = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2 or not all(_is_number(field) for field in fields):
            raise SampleError(f"{path}: sample line {number} is garbled: {' '.join(fields)!r}")
        values.append(float(fields[1]))
    samples = np.array(values)
    if not np.all(np.isfinite(samples)):
        raise SampleError(f"{path}: samples that are not finite")
    return samples


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sfdr(samples, tone_bin):
    """SFDR in dB of a coherent record, rectangular window.

    The tone must sit exactly in tone_bin (an integer number of periods in the
    record), so no window is needed and every other bin above DC is a spur.
    Returns (sfdr_db, tone amplitude, worst spur bin).
    """
    count = len(samples)
    if count < 128:
        raise SampleError(f"{count} samples, at least 128 are needed")
    if not 0 < tone_bin < count // 2:
        raise SampleError(f"tone bin {tone_bin} outside 1 to {count // 2 - 1}")
    spectrum = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    spectrum[0] = 0.0
    if int(np.argmax(spectrum)) != tone_bin:
        raise SampleError(f"largest bin is {int(np.argmax(spectrum))}, not the tone's bin {tone_bin}")
    tone = spectrum[tone_bin]
    spurs = spectrum.copy()
    spurs[tone_bin] = 0.0
    worst = int(np.argmax(spurs))
    if spurs[worst] <= 0.0:
        raise SampleError("no spur at all, the record is not a simulation")
    amplitude = 2.0 * np.sqrt(tone) / count
    return 10.0 * np.log10(tone / spurs[worst]), amplitude, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to $SIGNOFF_DIR unless absolute")
    parser.add_argument("--samples", type=int, required=True, help="samples the deck writes")
    parser.add_argument("--bin", type=int, required=True, help="tone periods in the record")
    args = parser.parse_args(argv)

    path = args.file
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        samples = read_samples(path)
        if len(samples) != args.samples:
            raise SampleError(f"{path}: {len(samples)} samples, {args.samples} expected")
        sfdr_db, amplitude, worst = sfdr(samples, args.bin)
    except SampleError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1

    print(f"tone_mv = {amplitude * 1e3:.3f}")
    print(f"spur_bin = {worst}")
    print(f"sfdr_db = {sfdr_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
