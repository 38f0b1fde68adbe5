import numpy as np
import pytest

from measure import margin


def two_pole(frequency, gain, pole1, pole2):
    s = 1j * frequency
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain, pole1, pole2):
    # solve |T| = 1 on a fine grid, then read the phase there
    frequency = np.logspace(0, 11, 2_000_001)
    loop = two_pole(frequency, gain, pole1, pole2)
    k = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[k])), frequency[k]


def write_loop(path, frequency, loop, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" frequency tr ti\n")
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.7e} {value.real:.7e} {value.imag:.7e}\n")


FREQUENCY = np.logspace(0, 10, 201)


def test_two_pole_margin(tmp_path):
    gain, pole1, pole2 = 2000.0, 1e4, 30e6
    expected, crossover = analytic_margin(gain, pole1, pole2)
    path = tmp_path / "loop.dat"
    write_loop(path, FREQUENCY, two_pole(FREQUENCY, gain, pole1, pole2))
    measured, measured_crossover = margin.phase_margin(*margin.read_loop(path))
    assert measured == pytest.approx(expected, abs=0.5)
    assert 55 < measured < 65  # second pole 1.5 times the gain-bandwidth
    assert measured_crossover == pytest.approx(crossover, rel=0.02)


def test_sign_of_feedback(tmp_path):
    # an inverted loop gain is positive feedback and must not read as a good margin
    loop = -two_pole(FREQUENCY, 2000.0, 1e4, 30e6)
    with pytest.raises(margin.MarginError, match="positive"):
        margin.phase_margin(FREQUENCY, loop)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two(tmp_path, order):
    loops = [two_pole(FREQUENCY, 2000.0, 1e4, 300e6), two_pole(FREQUENCY, 2000.0, 1e4, 20e6)]
    paths = []
    for index in order:
        path = tmp_path / f"loop{index}.dat"
        write_loop(path, FREQUENCY, loops[index])
        paths.append(str(path))
    worst, _, path = margin.worst_margin(paths)
    expected, _ = analytic_margin(2000.0, 1e4, 20e6)
    assert worst == pytest.approx(expected, abs=0.5)
    assert path.endswith("loop1.dat")


def test_never_crosses(tmp_path):
    path = tmp_path / "flat.dat"
    write_loop(path, FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(margin.MarginError, match="never crosses"):
        margin.phase_margin(*margin.read_loop(path))


def test_missing_file(tmp_path):
    with pytest.raises(margin.MarginError, match="missing"):
        margin.read_loop(tmp_path / "absent.dat")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(margin.MarginError):
        margin.read_loop(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    write_loop(path, FREQUENCY[:20], two_pole(FREQUENCY[:20], 2000.0, 1e4, 30e6))
    with open(path, "a") as handle:
        handle.write(" 1.0e+03 nonsense 0.0\n")
    with pytest.raises(margin.MarginError, match="not a number"):
        margin.read_loop(path)


def test_truncated_line(tmp_path):
    path = tmp_path / "truncated.dat"
    write_loop(path, FREQUENCY, two_pole(FREQUENCY, 2000.0, 1e4, 30e6))
    with open(path, "a") as handle:
        handle.write(" 2.0e+10 1.0e-03\n")
    with pytest.raises(margin.MarginError, match="3 columns"):
        margin.read_loop(path)


def test_main_fails_on_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margin.main(["pm_dm_deg=absent_p1.dat,absent_p2.dat"]) == 1


def test_main_prints_worst(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path / "p1.dat", FREQUENCY, two_pole(FREQUENCY, 2000.0, 1e4, 20e6))
    write_loop(tmp_path / "p2.dat", FREQUENCY, two_pole(FREQUENCY, 2000.0, 1e4, 300e6))
    assert margin.main(["pm_dm_deg=p2.dat,p1.dat"]) == 0
    printed = dict(
        line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
    )
    expected, crossover = analytic_margin(2000.0, 1e4, 20e6)
    assert float(printed["pm_dm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["ugf_dm_mhz"]) == pytest.approx(crossover / 1e6, rel=0.02)
