import numpy as np
import pytest

from measure.offset import REVERSAL_VECTORS, VECTORS, main, offset, offsets_reversed
from measure.waves import WaveError

PERIOD = 1 / 4.096e6
SUPPLY = 1.8
VREF = 0.6


def loop(vos, cycles, state1=0.1, state2=-0.05):
    """int1 samples and bits of an ideal loop in cal mode."""
    bits, out1 = np.empty(cycles), np.empty(cycles + 1)
    for k in range(cycles):
        bits[k] = 1.0 if state2 >= 0 else -1.0
        out1[k] = state1
        state2 += 0.5 * (state1 - bits[k] * VREF)
        state1 += 0.5 * (vos - bits[k] * VREF)
    out1[cycles] = state1
    return bits, out1


def write_record(path, forward, reverse, cycles=24, flip_bits=False):
    """Two runs of the loop, input positive then reversed, 40 points a cycle, as the isolation bench writes them."""
    bits_a, out_a = loop(forward, cycles)
    bits_b, out_b = loop(reverse, cycles, out_a[-1])
    bits = np.concatenate([bits_a, bits_b])
    out1 = np.concatenate([out_a[:-1], out_b])
    steps = 40
    total = 2 * cycles
    time = np.arange(total * steps) * PERIOD / steps
    cycle = np.arange(time.size) // steps
    phase = (np.arange(time.size) % steps) / steps
    shown = -bits if flip_bits else bits
    columns = {
        "clk": np.where(phase < 0.5, SUPPLY, 0.0),
        "dout": np.where(shown[cycle] > 0, SUPPLY, 0.0),
        # output moves once p2 has begun, after the clock's falling edge
        "out1": np.where(phase < 0.6, out1[cycle], out1[cycle + 1]),
        "vref": np.full(time.size, VREF),
        # the input reverses during p2 of the last forward cycle
        "vin": np.where(time < (cycles - 0.25) * PERIOD, 0.3, -0.3),
        "vsupply": np.full(time.size, SUPPLY),
    }
    table = np.column_stack([c for name in REVERSAL_VECTORS for c in (time, columns[name])])
    np.savetxt(path, table)


def write_drift(path, vos, cycles=12, start=0.15):
    """The offset bench's record: a fixed alternating bit from a preset int1, no input."""
    bits = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    out1 = start + np.concatenate([[0], np.cumsum(0.5 * (vos - bits * VREF))])
    steps = 40
    time = np.arange(cycles * steps) * PERIOD / steps
    cycle = np.arange(time.size) // steps
    phase = (np.arange(time.size) % steps) / steps
    columns = {
        "clk": np.where(phase < 0.5, SUPPLY, 0.0),
        "dout": np.where(bits[cycle] > 0, SUPPLY, 0.0),
        "out1": np.where(phase < 0.6, out1[cycle], out1[cycle + 1]),
        "vref": np.full(time.size, VREF),
        "vsupply": np.full(time.size, SUPPLY),
    }
    table = np.column_stack([c for name in VECTORS for c in (time, columns[name])])
    np.savetxt(path, table)


def test_drift_offset(tmp_path, capsys):
    write_drift(tmp_path / "offset.dat", 0.0031)
    assert offset(tmp_path / "offset.dat") == pytest.approx(0.0031, abs=1e-7)
    write_drift(tmp_path / "offset.dat", -0.0124)
    assert main(["offset", str(tmp_path)]) == 0
    assert "offset_mv = -12.4000" in capsys.readouterr().out


def test_drift_short_or_garbled(tmp_path):
    write_drift(tmp_path / "offset.dat", 0.001, cycles=10)
    with pytest.raises(WaveError):
        offset(tmp_path / "offset.dat")
    write_record(tmp_path / "offset.dat", 0.01, 0.01)
    with pytest.raises(WaveError):
        offset(tmp_path / "offset.dat")
    assert main(["offset", str(tmp_path / "none")]) == 1


def test_known_offsets(tmp_path):
    write_record(tmp_path / "isolation.dat", 0.012, -0.004)
    forward, reverse = offsets_reversed(tmp_path / "isolation.dat")
    assert forward == pytest.approx(0.012, abs=1e-6)
    assert reverse == pytest.approx(-0.004, abs=1e-6)


def test_swapped_bit_sense_is_caught(tmp_path):
    # a large offset unbalances the bits, so their sense shows
    write_record(tmp_path / "isolation.dat", 0.2, 0.2, flip_bits=True)
    forward, _ = offsets_reversed(tmp_path / "isolation.dat")
    assert abs(forward - 0.2) > 0.1


def test_shift_in_both_orders(tmp_path, capsys):
    write_record(tmp_path / "isolation.dat", 0.010, 0.004)
    assert main(["offset", "--reversal", str(tmp_path)]) == 0
    first = capsys.readouterr().out
    write_record(tmp_path / "isolation.dat", 0.004, 0.010)
    assert main(["offset", "--reversal", str(tmp_path)]) == 0
    second = capsys.readouterr().out
    assert "offset_mv = 10.0000" in first
    assert "cal_shift_mv = 6.0000" in first
    assert "cal_shift_mv = 6.0000" in second


def test_short_garbled_missing(tmp_path):
    write_record(tmp_path / "isolation.dat", 0.01, 0.01, cycles=10)
    with pytest.raises(WaveError):
        offsets_reversed(tmp_path / "isolation.dat")
    write_record(tmp_path / "isolation.dat", 0.01, 0.01)
    text = (tmp_path / "isolation.dat").read_text().splitlines()
    text[7] = "nan " * 12
    (tmp_path / "isolation.dat").write_text("\n".join(text))
    with pytest.raises(WaveError):
        offsets_reversed(tmp_path / "isolation.dat")
    assert main(["offset", "--reversal", str(tmp_path / "none")]) == 1
