import shutil

import numpy as np
import pytest

from model.bench import DC_SOURCES, BenchError, build, read_bits, run_model
from model.blocks import BlockError, flicker_fit, gain_table, parameters, step_response, swing_sweep, write_deck

pytestmark = pytest.mark.skipif(shutil.which("verilator") is None, reason="needs verilator")


# MODEL IN VERILATOR
@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    executable, _ = build(folder, "cavsd2_dc_tb", DC_SOURCES)
    return folder, executable


def convert(model, text, vin, counted=4096, extra=()):
    folder, executable = model
    (folder / "params.txt").write_text(text)
    run_model(executable, folder, ["+params=params.txt", "+bits=bits.txt", f"+vin={vin}", "+skip=16",
                                   f"+counted={counted}", *extra], "dc_tb: done")
    return read_bits(folder / "bits.txt", counted)


def test_ideal_loop_follows_input_and_sign(model):
    assert convert(model, "# ideal\n", 0.3).mean() == pytest.approx(0.5, abs=2e-3)
    assert convert(model, "", -0.15).mean() == pytest.approx(-0.25, abs=2e-3)


def test_reference_scales_the_output(model):
    assert convert(model, "vref 0.3\n", 0.15).mean() == pytest.approx(0.5, abs=2e-3)


def test_offset_follows_trim_and_is_alone_in_cal(model):
    table = "".join(f"offset {code} {0.06 if code == 32 else -0.03}\n" for code in range(64))
    assert convert(model, table, 0.3).mean() == pytest.approx(0.6, abs=2e-3)
    assert convert(model, table, 0.3, extra=["+trim=31"]).mean() == pytest.approx(0.45, abs=2e-3)
    assert convert(model, table, 0.3, extra=["+cal=1"]).mean() == pytest.approx(0.1, abs=2e-3)


def test_table_must_hold_the_code_in_use(model):
    assert convert(model, "offset 32 0.06\n", 0.3).mean() == pytest.approx(0.6, abs=2e-3)
    with pytest.raises(BenchError):
        convert(model, "offset 32 0.06\n", 0.3, extra=["+trim=31"])


def test_noise_repeats_with_its_seed(model):
    noisy = "temperature_k 300\nota1_white 2e-6\nota1_nbw 20e6\nota1_flicker 1e-9\n"
    first = convert(model, noisy + "seed 5\n", 0.1, counted=512)
    again = convert(model, noisy + "seed 5\n", 0.1, counted=512)
    other = convert(model, noisy + "seed 6\n", 0.1, counted=512)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("text", [
    "vref abc\n", "vref\n", "offset 64 0.001\n", "offset 3.5 0.001\n", "ota1_gain 0.1\n",
    "reference 0.6\n", "vref 0.6 0.7\n", "ota1_gain 0.1 100\nota1_gain 0.0 100\n", "ota1_tau -1e-9\n",
])
def test_garbled_parameter_fails(model, text):
    with pytest.raises(BenchError):
        convert(model, text, 0.1, counted=16)


def test_missing_parameter_file_fails(model):
    folder, executable = model
    with pytest.raises(BenchError):
        run_model(executable, folder, ["+params=nowhere.txt", "+bits=bits.txt", "+vin=0.1"], "dc_tb: done")
    with pytest.raises(BenchError):
        run_model(executable, folder, ["+bits=bits.txt", "+vin=0.1"], "dc_tb: done")


# BLOCK MEASUREMENTS
def write_columns(path, *columns, names="x"):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(f"{names}\n{rows}\n")


def test_gain_table_known_curve(tmp_path):
    sweep = np.linspace(-1.2, 1.2, 81)
    vod = 1.2 * np.tanh(sweep)
    vid = sweep / 1000
    write_columns(tmp_path / "swing.dat", sweep, vid, vod)
    levels, table, a0, swing = gain_table(tmp_path / "swing.dat")
    assert a0 == pytest.approx(1200, rel=2e-3)
    assert np.interp(0.0, levels, table) == pytest.approx(1200, rel=5e-3)
    assert table[0] == pytest.approx(1200 * (1 - np.tanh(-1.2) ** 2), rel=0.05)
    assert swing == pytest.approx(1.2 * np.tanh(np.arccosh(np.sqrt(2))) / 2, rel=0.02)


def test_gain_table_falling_output_fails(tmp_path):
    sweep = np.linspace(-1.2, 1.2, 81)
    write_columns(tmp_path / "swing.dat", sweep, sweep / 1000, -1.2 * np.tanh(sweep))
    with pytest.raises(BlockError):
        gain_table(tmp_path / "swing.dat")


def test_flicker_fit_known_density(tmp_path):
    frequency = np.logspace(0, np.log10(16e3), 43)
    white = 20e-9
    write_columns(tmp_path / "noise.dat", frequency, np.sqrt(white ** 2 + 4e-12 / frequency))
    assert flicker_fit(tmp_path / "noise.dat", white) == pytest.approx(4e-12, rel=1e-3)
    write_columns(tmp_path / "flat.dat", frequency, np.full_like(frequency, white))
    assert flicker_fit(tmp_path / "flat.dat", white) == 0.0


def test_flicker_fit_garbled_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("frequency density\n1 2e-8\n10 abc\n")
    with pytest.raises(BlockError):
        flicker_fit(tmp_path / "noise.dat", 20e-9)


def step_record(path, final_sign, slew=50e6, tau=5e-9):
    """Two p2 phases of 115 ns whose int1 steps slew and then settle, the last towards final_sign."""
    period = 244.140625e-9
    time = np.arange(0, 2 * period, 0.05e-9)
    p2 = np.where((time % period) < 115e-9, 1.8, 0.0)
    out1 = np.empty_like(time)
    level = 0.3 * final_sign
    for index, moment in enumerate(time):
        within = moment % period
        start = level if moment < period else -level
        change = -2 * start
        if within >= 115e-9:
            out1[index] = -start
            continue
        slewing = abs(change) / slew - tau
        if within < slewing:
            out1[index] = start + np.sign(change) * slew * within
        else:
            out1[index] = -start - np.sign(change) * slew * tau * np.exp(-(within - slewing) / tau)
    write_columns(path, time, out1, p2)


@pytest.mark.parametrize("final_sign", [1, -1])
def test_step_response_known_slew_and_tau(tmp_path, final_sign):
    step_record(tmp_path / "step.dat", final_sign)
    slew, tau, settle, step = step_response(tmp_path / "step.dat")
    assert slew == pytest.approx(50e6, rel=0.01)
    assert tau == pytest.approx(5e-9, rel=0.03)
    assert settle == pytest.approx(115e-9, rel=0.01)
    assert step == pytest.approx(0.6 * final_sign, rel=0.01)


def test_step_response_missing_fails(tmp_path):
    with pytest.raises(BlockError):
        step_response(tmp_path / "nowhere.dat")


def test_parameters_carry_every_block_figure():
    levels = np.array([-1.0, 0.0, 1.0])
    blocks = {
        "ota1": {"gain": (levels, np.array([100.0, 2000.0, 100.0])), "white": 2e-8, "nbw": 2e7, "flicker": 3e-12},
        "ota2": {"gain": (levels, np.array([90.0, 1500.0, 90.0])), "tau": 7e-9},
        "step": {"settle": 1.15e-7, "tau": 9e-9, "slew": 2.6e7},
        "trim": {"offset": dict(enumerate(np.linspace(-0.022, 0.022, 64)))},
    }
    lines = parameters(blocks, 110.0).splitlines()
    assert "temperature_k 383.15" in lines
    assert "ota1_white 2.000000e-08" in lines
    assert "ota2_gain 0.000000 1.500000e+03" in lines
    assert "offset 63 2.200000e-02" in lines
    assert sum(line.startswith("offset ") for line in lines) == 64
    blocks["trim"] = {"offset": {32: 1.5e-4}}
    assert [line for line in parameters(blocks, 110.0).splitlines() if line.startswith("offset ")] == \
        ["offset 32 1.500000e-04"]


def test_deck_takes_header_netlist_and_fails_on_a_missing_line(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "PDK_ROOT", "SPICE_USERINIT_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = write_deck(tmp_path / "ota2", "ota2.sp", "benches/loop2.sp", control=["echo added"])
    lines = deck.read_text().splitlines()
    assert lines[0].startswith("loop2:")
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert lines.index("echo added") < lines.index(".endc")
    with pytest.raises(BlockError):
        write_deck(tmp_path / "ota2", "ota2.sp", "benches/loop2.sp", replacements=[("Rmissing a b 1", "")])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BlockError):
        write_deck(tmp_path / "ota2", "ota2.sp", "benches/loop2.sp")


def test_ota2_takes_loop1_swing_sweep():
    lines = swing_sweep("model_ota2_swing.dat")
    assert "alter lsp2 = 1u" in lines
    assert any(line.startswith("tran 0.25 ") for line in lines)
    assert any("wrdata model_ota2_swing.dat vid vod" in line for line in lines)
    assert not any("loop1_swing_p2.dat" in line for line in lines)
