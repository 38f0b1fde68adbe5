import numpy as np
import pytest

from measure.modulator import VECTORS, StartupError, main, measure
from measure.waves import WaveError
from tests.idealloop import bitstream

PERIOD = 1 / 4.096e6
SUPPLY = 1.8


def write_record(path, cycles=300, invert=False, settle_cycle=20, x=0.5, current=0.4e-3, dac_slip=None):
    """A record of the ideal loop on a 40-point-a-cycle grid, clock high in the first half."""
    bits = bitstream(x, cycles)
    if invert:
        bits = 1 - bits
    steps = 40
    time = np.arange(cycles * steps) * PERIOD / steps
    phase = (np.arange(time.size) % steps) / steps
    clk = np.where(phase < 0.5, SUPPLY, 0.0)
    cycle = np.arange(time.size) // steps
    # dout changes just after clk rises
    dout = SUPPLY * bits[cycle]
    # rp or rn high by the bit while clk is low, as in p2
    dac_bits = bits.copy()
    if dac_slip is not None:
        dac_bits[dac_slip] = 1 - dac_bits[dac_slip]
    low = phase >= 0.5
    dacp = SUPPLY * (low & (dac_bits[cycle] > 0))
    dacn = SUPPLY * (low & (dac_bits[cycle] == 0))
    drift = np.where(cycle < settle_cycle, 0.1, 0.0)
    columns = {
        "clk": clk, "dout": dout, "dacp": dacp, "dacn": dacn, "cm1": 0.8 + drift, "cm2": 0.8 - drift,
        "vin": np.full(time.size, 0.3 * x / 0.5), "vref": np.full(time.size, 0.6),
        "vcm": np.full(time.size, 0.8), "vsupply": np.full(time.size, SUPPLY),
        "qsupply": current * time,
    }
    table = np.column_stack([c for name in VECTORS for c in (time, columns[name])])
    np.savetxt(path, table)
    return time


def test_ideal_loop_is_within_budget(tmp_path):
    write_record(tmp_path / "modulator.dat")
    result = measure(tmp_path / "modulator.dat")
    assert result["dc_ideal"] == pytest.approx(0.5)
    assert result["dc_value"] == pytest.approx(0.5, abs=0.0005)
    assert result["dc_error_pct"] < 0.05


def test_quarter_scale_known_answer(tmp_path):
    write_record(tmp_path / "modulator.dat", x=0.25)
    result = measure(tmp_path / "modulator.dat")
    assert result["dc_value"] == pytest.approx(0.25, abs=0.001)


def test_inverted_bit_is_caught(tmp_path):
    write_record(tmp_path / "modulator.dat", invert=True)
    result = measure(tmp_path / "modulator.dat")
    assert result["dc_value"] == pytest.approx(-0.5, abs=0.001)
    assert result["dc_error_pct"] > 99


def test_startup_known_answer(tmp_path):
    write_record(tmp_path / "modulator.dat", settle_cycle=20)
    result = measure(tmp_path / "modulator.dat")
    # the rising edge into cycle 20 still sees half the step on this grid, so the falling edge counts
    assert result["startup_us"] == pytest.approx(20.5 * PERIOD * 1e6, rel=0.01)


def test_power_known_answer(tmp_path):
    write_record(tmp_path / "modulator.dat", current=0.4e-3)
    assert measure(tmp_path / "modulator.dat")["power_mw"] == pytest.approx(0.72, rel=1e-3)
    write_record(tmp_path / "modulator.dat", current=0.2e-3)
    assert measure(tmp_path / "modulator.dat")["power_mw"] == pytest.approx(0.36, rel=1e-3)


def test_counting_starts_after_startup(tmp_path):
    # 300 cycles hold 256 after a start-up at cycle 20, but not after one at cycle 60
    write_record(tmp_path / "modulator.dat", settle_cycle=20)
    measure(tmp_path / "modulator.dat")
    write_record(tmp_path / "modulator.dat", settle_cycle=60)
    with pytest.raises(WaveError):
        measure(tmp_path / "modulator.dat")


def test_no_startup_fails_with_record_length(tmp_path, capsys):
    write_record(tmp_path / "modulator.dat", settle_cycle=400)
    with pytest.raises(StartupError):
        measure(tmp_path / "modulator.dat")
    assert main(["modulator", str(tmp_path)]) == 1
    assert "startup_us = " in capsys.readouterr().out


def test_dac_bit_other_than_read_fails(tmp_path):
    # one counted cycle whose p2 drives the other reference, as a latch upset would
    write_record(tmp_path / "modulator.dat", dac_slip=150)
    with pytest.raises(WaveError, match="DAC drive"):
        measure(tmp_path / "modulator.dat")


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "modulator.dat", cycles=200)
    with pytest.raises(WaveError):
        measure(tmp_path / "modulator.dat")


def test_garbled_and_missing_fail(tmp_path, capsys):
    path = tmp_path / "modulator.dat"
    write_record(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveError):
        measure(path)
    path.write_text("\n".join(lines[:50] + [lines[60][:20]] + lines[61:]))
    with pytest.raises(WaveError):
        measure(path)
    assert main(["modulator", str(tmp_path / "nowhere")]) == 1
    path.write_text("")
    assert main(["modulator", str(tmp_path)]) == 1
