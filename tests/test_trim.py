import numpy as np
import pytest

from measure.trim import CODES, PRESET, check_log, check_points, figures, main, read_points, report, transfer
from measure.waves import WaveError
from tests.test_offset import write_drift

CODE = np.arange(CODES)


def linear(step, constant=0.0):
    return constant + step * (CODE - 32)


def write_points(path, offsets, out1=None, outcm=None, rows=CODES):
    out1 = np.full(CODES, PRESET) if out1 is None else out1
    outcm = np.full(CODES, 0.8) if outcm is None else outcm
    columns = [CODE, offsets, out1, outcm]
    table = np.column_stack([c for column in columns for c in (CODE, column)])
    np.savetxt(path, table[:rows])


def test_known_transfer():
    table = transfer(0.001, linear(0.7e-3, constant=0.004))
    values = figures(table)
    assert table[32] == pytest.approx(0.001)
    assert values["offset_mv"] == pytest.approx(1.0)
    assert values["step_mean_mv"] == pytest.approx(0.7)
    assert values["range_low_mv"] == pytest.approx(-32 * 0.7)
    assert values["range_high_mv"] == pytest.approx(31 * 0.7)
    assert values["range_margin_mv"] == pytest.approx(32 * 0.7 - 1.0)
    assert values["mid_error_steps"] == pytest.approx(0.0, abs=1e-9)


def test_falling_transfer_keeps_positive_steps():
    values = figures(transfer(-0.002, linear(-0.8e-3)))
    assert values["step_mean_mv"] == pytest.approx(0.8)
    assert values["step_worst_mv"] == pytest.approx(0.8)
    assert values["range_low_mv"] == pytest.approx(-31 * 0.8)
    assert values["range_high_mv"] == pytest.approx(32 * 0.8)


def test_mid_code_deficit():
    # the MSB short by 0.6 units makes the 31-to-32 step 0.4 of a unit
    dc = linear(0.7e-3)
    dc[32:] -= 0.6 * 0.7e-3
    values = figures(transfer(0.0, dc))
    assert values["step_mid_mv"] == pytest.approx(0.28)
    assert values["step_worst_mv"] == pytest.approx(0.28)
    assert values["mid_error_steps"] == pytest.approx(0.28 / values["step_mean_mv"] - 1)
    assert values["mid_error_steps"] < -0.5


def test_worst_step_in_both_orders():
    for first, second in [(10, 50), (50, 10)]:
        dc = linear(0.7e-3)
        dc[first + 1:] -= 0.9e-3       # a step of -0.2 mV
        dc[second + 1:] -= 0.3e-3      # a step of 0.4 mV
        values = figures(transfer(0.0, dc))
        assert values["step_worst_mv"] == pytest.approx(-0.2)
        assert values["worst_code"] == first
        assert "non-monotonic" in report(values)


def test_largest_step_in_both_orders():
    for first, second in [(5, 40), (40, 5)]:
        dc = linear(0.7e-3)
        dc[first + 1:] += 0.5e-3
        dc[second + 1:] += 0.2e-3
        assert figures(transfer(0.0, dc))["step_max_mv"] == pytest.approx(1.2)


def test_offset_outside_range_is_printed():
    values = figures(transfer(0.030, linear(0.7e-3)))
    assert values["range_margin_mv"] < 0
    assert "lies outside the trim range" in report(values)
    inside = figures(transfer(0.010, linear(0.7e-3)))
    assert "outside" not in report(inside)


def test_transfer_needs_every_code():
    with pytest.raises(ValueError):
        transfer(0.0, linear(0.7e-3)[:63])


def test_points_read_back(tmp_path):
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    offsets, out1, outcm = read_points(tmp_path / "trim.dat")
    assert offsets[33] - offsets[32] == pytest.approx(0.7e-3)
    check_points(out1, outcm)


def test_points_missing_short_garbled(tmp_path):
    with pytest.raises(WaveError):
        read_points(tmp_path / "none.dat")
    write_points(tmp_path / "trim.dat", linear(0.7e-3), rows=63)
    with pytest.raises(WaveError):
        read_points(tmp_path / "trim.dat")
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    text = (tmp_path / "trim.dat").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[3], "nan")
    (tmp_path / "trim.dat").write_text("\n".join(text))
    with pytest.raises(WaveError):
        read_points(tmp_path / "trim.dat")


def test_railed_point_fails():
    out1 = np.full(CODES, PRESET)
    out1[17] = 0.9
    with pytest.raises(WaveError, match="code 17"):
        check_points(out1, np.full(CODES, 0.8))
    with pytest.raises(WaveError):
        check_points(np.full(CODES, PRESET), np.full(CODES, 1.2))


def write_log(folder):
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_folder_end_to_end(tmp_path, capsys):
    write_log(tmp_path)
    write_drift(tmp_path / "offset.dat", 0.0021)
    write_points(tmp_path / "trim.dat", linear(0.7e-3, constant=0.0005))
    assert main(["trim", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "offset_mv = 2.1000" in printed
    assert "step_mean_mv = 0.7000" in printed
    assert "range_low_mv = -22.4000" in printed
    assert "range_high_mv = 21.7000" in printed
    table = np.loadtxt(tmp_path / "trim_table.txt", skiprows=1)
    assert table[:, 0] == pytest.approx(CODE)
    assert table[0, 1] == pytest.approx(2.1 - 32 * 0.7)
    assert table[63, 1] == pytest.approx(2.1 + 31 * 0.7)


@pytest.mark.parametrize("drift, code, residual", [(0.0020, 29, -0.1), (-0.0015, 34, -0.1), (0.0003, 32, 0.3)])
def test_calibration_on_the_model(tmp_path, capsys, drift, code, residual):
    # the search keeps a trial bit while the offset is at most 0.38 mV, so it ends
    # on the highest code at or under that threshold of this rising transfer
    write_log(tmp_path)
    write_drift(tmp_path / "offset.dat", drift)
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    assert main(["trim", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"final_code = {code}" in printed
    assert "cal_cycles = 24800" in printed
    lines = dict(line.split() for line in (tmp_path / "calibration.txt").read_text().splitlines())
    assert int(lines["final_code"]) == code
    assert float(lines["residual_mv"]) == pytest.approx(residual, abs=1e-5)
    assert float(lines["residual_steps"]) == pytest.approx(abs(residual) / 0.7, abs=1e-5)


def test_failed_calibration_fails_the_run(tmp_path, capsys, monkeypatch):
    import measure.trim
    from measure.calsearch import SearchError

    def no_search(params, folder):
        raise SearchError("missing source model/cavsd2_model.sv")

    monkeypatch.setattr(measure.trim, "run_search", no_search)
    write_log(tmp_path)
    write_drift(tmp_path / "offset.dat", 0.001)
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    assert main(["trim", str(tmp_path)]) == 1
    assert "missing source" in capsys.readouterr().err
    assert not (tmp_path / "calibration.txt").exists()


def test_folder_with_railed_point(tmp_path, capsys):
    write_log(tmp_path)
    write_drift(tmp_path / "offset.dat", 0.0)
    outcm = np.full(CODES, 0.8)
    outcm[40] = 1.6
    write_points(tmp_path / "trim.dat", linear(0.7e-3), outcm=outcm)
    assert main(["trim", str(tmp_path)]) == 1
    assert "code 40" in capsys.readouterr().err
    assert not (tmp_path / "trim_table.txt").exists()


def test_source_stepping_fails(tmp_path, capsys):
    write_drift(tmp_path / "offset.dat", 0.0)
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    write_log(tmp_path)
    log = tmp_path / "run.log"
    check_log(log)
    assert main(["trim", str(tmp_path)]) == 0
    capsys.readouterr()
    log.write_text(log.read_text() + "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n")
    with pytest.raises(WaveError, match="source stepping"):
        check_log(log)
    assert main(["trim", str(tmp_path)]) == 1
    assert "source stepping" in capsys.readouterr().err


def test_missing_or_empty_log_fails(tmp_path, capsys):
    write_drift(tmp_path / "offset.dat", 0.0)
    write_points(tmp_path / "trim.dat", linear(0.7e-3))
    assert main(["trim", str(tmp_path)]) == 1
    assert "no ngspice log" in capsys.readouterr().err
    (tmp_path / "run.log").write_text("")
    with pytest.raises(WaveError, match="empty"):
        check_log(tmp_path / "run.log")


def test_no_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["trim"]) == 2
    assert main(["trim", str(tmp_path / "none")]) == 1
