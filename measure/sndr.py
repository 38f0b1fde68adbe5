"""SNDR of a tone record in the signal band, by a Hann-windowed FFT."""

import argparse
import os
import sys

import numpy as np

SAMPLE_RATE = 4.096e6
BAND = 16e3
RECORD = 65536

# A coherent tone in a periodic Hann window fills its own bin and one bin either
# side. The tone and DC are given two bins either side, so that a slow drift of
# either stays out of the noise.
LOBE = 2


class SndrError(Exception):
    pass


def hann(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def power_spectrum(signal):
    """One-sided power of each bin, scaled so that the bins of a tone sum to its mean square."""
    signal = np.asarray(signal, dtype=float)
    window = hann(len(signal))
    spectrum = np.abs(np.fft.rfft(signal * window)) ** 2
    spectrum *= 2.0 / (len(signal) * np.sum(window ** 2))
    spectrum[0] /= 2.0
    return spectrum


def spectrum_dbfs(signal, sample_rate=SAMPLE_RATE):
    """Frequencies and the level of each bin against a full-scale sine (amplitude 1)."""
    signal = np.asarray(signal, dtype=float)
    window = hann(len(signal))
    amplitude = 2.0 * np.abs(np.fft.rfft(signal * window)) / np.sum(window)
    frequency = np.arange(len(amplitude)) * sample_rate / len(signal)
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude)
    return frequency, level


def analyse(signal, tone_bin, record=RECORD, sample_rate=SAMPLE_RATE, band=BAND, sign=1, phase=0.0):
    """SNDR of a record whose applied input was sign * A sin(2 pi tone_bin n / record + phase).

    The record must hold exactly `record` samples from n = 0. Returns a dict with
    sndr_db, signal_dbfs (against a sine of amplitude 1), the in-band noise and
    the bins used. Raises SndrError on a record it cannot judge.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1:
        raise SndrError("the record must be one-dimensional")
    if signal.size == 0:
        raise SndrError("empty record")
    if signal.size < record:
        raise SndrError(f"truncated record: {signal.size} samples, {record} expected")
    if signal.size > record:
        raise SndrError(f"{signal.size} samples, more than the {record} of the record")
    if not np.all(np.isfinite(signal)):
        raise SndrError("samples that are not finite")
    if sign not in (1, -1):
        raise SndrError(f"sign must be +1 or -1, not {sign}")

    band_bin = int(np.floor(band * record / sample_rate + 1e-9))
    if band_bin > record // 2:
        raise SndrError(f"band {band:g} Hz is above half the sample rate")
    if tone_bin < 2 * LOBE + 1 or tone_bin + LOBE > band_bin:
        raise SndrError(f"tone bin {tone_bin} is not inside bins {2 * LOBE + 1} to {band_bin - LOBE} of the band")

    power = power_spectrum(signal)
    peak = LOBE + 1 + int(np.argmax(power[LOBE + 1:]))
    if peak != tone_bin:
        raise SndrError(f"spectral peak in bin {peak}, not in the tone's bin {tone_bin}")

    # sign check against the applied input, in phase with it
    n = np.arange(record)
    reference = sign * np.sin(2 * np.pi * tone_bin * n / record + phase)
    projection = float(np.dot(signal - np.mean(signal), reference))
    if projection <= 0.0:
        raise SndrError(f"tone of the wrong sign against the applied input (projection {projection:.4g})")

    tone = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal_power = float(np.sum(power[tone]))
    in_band = np.zeros(power.size, dtype=bool)
    in_band[LOBE + 1:band_bin + 1] = True
    in_band[tone] = False
    noise_power = float(np.sum(power[in_band]))
    if noise_power <= 0.0:
        raise SndrError("no noise at all in the band, the record is not a conversion")

    return {
        "sndr_db": 10.0 * np.log10(signal_power / noise_power),
        "signal_dbfs": 10.0 * np.log10(signal_power / 0.5),
        "noise_power": noise_power,
        "signal_power": signal_power,
        "band_bin": band_bin,
        "peak_bin": peak,
    }


def check_bits(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.size and not np.all(np.abs(bits) == 1.0):
        bad = bits[np.abs(bits) != 1.0]
        raise SndrError(f"values other than +1 and -1 in the bitstream, for example {bad[0]:g}")
    return bits


def sndr(bits, tone_bin, record=RECORD, sample_rate=SAMPLE_RATE, band=BAND, sign=1, phase=0.0):
    """analyse() of a +1/-1 bitstream."""
    return analyse(check_bits(bits), tone_bin, record, sample_rate, band, sign, phase)


def read_bits(path):
    """One +1 or -1 a line; blank lines are not allowed inside the record."""
    if not os.path.isfile(path):
        raise SndrError(f"{path}: no such file")
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if text in ("1", "+1"):
                values.append(1.0)
            elif text == "-1":
                values.append(-1.0)
            else:
                raise SndrError(f"{path}: line {number} is not +1 or -1: {text!r}")
    if not values:
        raise SndrError(f"{path}: empty")
    return np.array(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="one +1 or -1 a line, relative to $SIGNOFF_DIR unless absolute")
    parser.add_argument("--record", type=int, default=RECORD, help="samples in the record")
    parser.add_argument("--bin", type=int, required=True, help="tone periods in the record")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE, help="Hz")
    parser.add_argument("--band", type=float, default=BAND, help="signal band, Hz")
    parser.add_argument("--sign", type=int, default=1, choices=(1, -1), help="sign of the applied tone")
    parser.add_argument("--phase", type=float, default=0.0, help="phase of the applied sine at n = 0, rad")
    args = parser.parse_args(argv)

    path = args.file
    if not os.path.isabs(path):
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        result = sndr(read_bits(path), args.bin, args.record, args.sample_rate, args.band, args.sign, args.phase)
    except SndrError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
