import os
import struct

import numpy as np
import pytest

from scripts import plots
from tests.test_sndr import loop_record

SAMPLES = 3
SUPPLY = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def write_bits(path, bits):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join("1\n" if bit > 0 else "-1\n" for bit in bits))


def write_settle(path, supply, final=0.26, tau=8e-9):
    """The last p2 step: p2 rises 5 ns into the record, out1 settles exponentially from -0.34 V."""
    time = np.arange(0, 600e-9, 0.5e-9)
    p2 = np.where(time < 5e-9, 0.0, supply)
    out1 = np.where(time < 5e-9, final - 0.6, final - 0.6 * np.exp(-(time - 5e-9) / tau))
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([time, out1, time, p2]))


def write_samples(path, spur=1e-5):
    n = np.arange(257)
    held = 0.1 + 0.5345 * np.sin(2 * np.pi * n / 257) + spur * np.cos(2 * np.pi * 3 * n / 257)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" time              vheld\n")
        for k, value in enumerate(held):
            handle.write(f" {k * 244.140625e-9:.10e}  {value:.10e}\n")


def write_trim(folder, offset_mv, residual_mv):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "trim_table.txt", "w") as handle:
        handle.write("code offset_mv\n")
        for code in range(64):
            handle.write(f"{code} {offset_mv + 0.7 * (code - 32):.5f}\n")
    (folder / "calibration.txt").write_text(
        f"final_code 31\nresidual_mv {residual_mv:.4f}\nresidual_steps 0.4\ncal_cycles 24800\n")


@pytest.fixture(scope="module")
def bits():
    return loop_record()


@pytest.fixture
def run(tmp_path, bits):
    folder = tmp_path / "run"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "sndr,tt,85.8,dB,model\nsndr,ss_hot,81.2,dB,model\nsndr,ss_cold,85.0,dB,model\n"
        "sndr,ff_cold,84.1,dB,model\nsettle,tt,0.0037,mV,extracted\n")
    for corner in ("tt", "ss_hot"):
        write_bits(spec / "model" / corner / "model_bits.txt", bits)
    for corner in ("tt", "ss_cold"):
        write_settle(spec / "settle" / corner / "settle.dat", SUPPLY[corner])
    write_samples(spec / "sampler" / "tt" / "sampler_samples.txt")
    for corner in ("ss_hot", "ss_cold"):
        for sample in range(1, SAMPLES + 1):
            write_trim(spec / "trim" / f"{corner}_sample_{sample}", 0.5 * sample, 0.1 * sample)
    return folder


def run_plots(run, out, *extra):
    return plots.main([str(run), str(out), "--samples", str(SAMPLES), *extra])


# WHOLE DATASHEET
def test_every_plot_is_made(run, tmp_path, capsys):
    out = tmp_path / "plots"
    assert run_plots(run, out) == 0
    names = sorted(os.listdir(out))
    assert names == ["int1core_layout.png", "offsets.png", "sampler.png", "settle.png",
                     "spectrum_lowest.png", "spectrum_tt.png"]
    for name in names:
        if name == "int1core_layout.png":
            continue
        width, _ = png_size(out / name)
        assert width == 600
        assert os.path.getsize(out / name) < 100_000


def test_lowest_corner_is_chosen(run):
    assert plots.lowest_sndr_corner(str(run)) == "ss_hot"
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ss_hot,81.2", "ss_hot,86.2"))
    assert plots.lowest_sndr_corner(str(run)) == "ff_cold"


def test_spectrum_of_one_folder(run, tmp_path):
    png = tmp_path / "one" / "spectrum_tt.png"
    assert plots.main(["spectrum", str(run / "spec" / "model" / "tt"), str(png)]) == 0
    assert png_size(png)[0] == 600


def test_only_makes_one_plot(run, tmp_path):
    out = tmp_path / "plots"
    assert run_plots(run, out, "--only", "sampler") == 0
    assert os.listdir(out) == ["sampler.png"]


# KNOWN ANSWERS OF THE READERS
def test_settle_start_and_error(run):
    time, out1, error = plots.settle_traces(str(run / "spec" / "settle" / "tt" / "settle.dat"))
    # the step starts where p2 crosses 0.9 V, between the samples at 4.5 and 5 ns
    assert time[0] == pytest.approx(-4.75, abs=0.01)
    assert np.interp(0.0, time, error) == pytest.approx(-600.0)
    assert np.interp(100.0, time, error) == pytest.approx(-600 * np.exp(-99.75 / 8), rel=0.01)
    assert out1[-1] == pytest.approx(0.26)


def test_offset_of_code_32_and_residual(run):
    folder = run / "spec" / "trim" / "ss_hot_sample_2"
    assert plots.read_trim_table(str(folder / "trim_table.txt"))[32] == pytest.approx(1.0)
    assert plots.read_trim_table(str(folder / "trim_table.txt"))[33] == pytest.approx(1.7)
    assert plots.read_calibration(str(folder / "calibration.txt"))["residual_mv"] == pytest.approx(0.2)


# MISSING AND GARBLED INPUTS
@pytest.mark.parametrize("only, relative", [
    ("spectrum", "spec/model/ss_hot/model_bits.txt"),
    ("spectrum", "spec/values.csv"),
    ("offsets", "spec/trim/ss_cold_sample_3"),
    ("offsets", "spec/trim/ss_hot_sample_1/calibration.txt"),
    ("settle", "spec/settle/ss_cold/settle.dat"),
    ("settle", "spec/settle"),
    ("sampler", "spec/sampler/tt/sampler_samples.txt"),
])
def test_missing_input_fails(run, tmp_path, capsys, only, relative):
    target = run / relative
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        target.rmdir()
    else:
        target.unlink()
    assert run_plots(run, tmp_path / "plots", "--only", only) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"plots: {only}:")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert run_plots(tmp_path / "absent", tmp_path / "plots") == 1
    assert "no such run folder" in capsys.readouterr().err


def test_one_failure_fails_the_whole_run(run, tmp_path):
    (run / "spec" / "sampler" / "tt" / "sampler_samples.txt").unlink()
    out = tmp_path / "plots"
    assert run_plots(run, out) == 1
    assert "sampler.png" not in os.listdir(out)


@pytest.mark.parametrize("only, relative, old, new", [
    ("spectrum", "spec/values.csv", "ss_hot,81.2", "ss_hot,eighty"),
    ("spectrum", "spec/values.csv", "row,where", "row;where"),
    ("spectrum", "spec/values.csv", "sndr,tt,", "sndr,nokit,"),
    ("spectrum", "spec/model/tt/model_bits.txt", "-1\n1\n", "-1\n0.5\n"),
    ("offsets", "spec/trim/ss_hot_sample_2/trim_table.txt", "\n40 ", "\n41 "),
    ("offsets", "spec/trim/ss_hot_sample_2/trim_table.txt", "code offset_mv", "code offset"),
    ("offsets", "spec/trim/ss_cold_sample_1/calibration.txt", "residual_mv 0.1000", "residual_mv x"),
    ("offsets", "spec/trim/ss_cold_sample_1/calibration.txt", "final_code 31\n", ""),
    ("settle", "spec/settle/tt/settle.dat", "e+00\n", "e+00 7\n"),
    ("sampler", "spec/sampler/tt/sampler_samples.txt", "e-01\n", "e-0x\n"),
])
def test_garbled_input_fails(run, tmp_path, capsys, only, relative, old, new):
    path = run / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert run_plots(run, tmp_path / "plots", "--only", only) == 1
    assert capsys.readouterr().err.startswith(f"plots: {only}:")


def test_settle_without_the_rise_of_p2_fails(run, tmp_path, capsys):
    path = run / "spec" / "settle" / "tt" / "settle.dat"
    table = np.loadtxt(path)
    np.savetxt(path, table[20:])
    assert run_plots(run, tmp_path / "plots", "--only", "settle") == 1
    assert "never rises" in capsys.readouterr().err


def test_truncated_model_record_fails(run, tmp_path, capsys, bits):
    write_bits(run / "spec" / "model" / "tt" / "model_bits.txt", bits[:65000])
    assert plots.main(["spectrum", str(run / "spec" / "model" / "tt"), str(tmp_path / "s.png")]) == 1
    assert "truncated" in capsys.readouterr().err


def test_missing_sample_count_fails(run, tmp_path, capsys):
    assert plots.main([str(run), str(tmp_path / "plots"), "--samples", "4", "--only", "offsets"]) == 1
    assert "ss_hot_sample_4" in capsys.readouterr().err
