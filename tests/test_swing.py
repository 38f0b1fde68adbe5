import numpy as np
import pytest

from measure import swing


def tanh_sweep(gain, high, low, points=161):
    """A bench-like sweep of vod = V tanh(gain vid / V), V = high above zero and low below.

    The gain falls to half where vod = V / sqrt(2), so the half-gain swing a side is
    min(high, low) / (2 sqrt(2)).
    """
    vod = np.concatenate([np.linspace(-0.995 * low, 0, points // 2, endpoint=False),
                          np.linspace(0, 0.995 * high, points - points // 2)])
    level = np.where(vod >= 0, high, low)
    vid = level / gain * np.arctanh(vod / level)
    return vid + vod, vid, vod


def write_sweep(path, sweep, vid, vod):
    with open(path, "w") as handle:
        handle.write(" v-sweep vid vod\n")
        for row in zip(sweep, vid, vod):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_tanh_swing():
    result, a0, high, low = swing.half_gain_swing(*tanh_sweep(2500.0, 1.2, 1.2))
    assert result == pytest.approx(1.2 / (2 * np.sqrt(2)), rel=0.01)
    assert a0 == pytest.approx(2500.0, rel=0.01)
    assert high == pytest.approx(1.2 / np.sqrt(2), rel=0.01)
    assert low == pytest.approx(-1.2 / np.sqrt(2), rel=0.01)


@pytest.mark.parametrize("high, low", [(1.3, 0.9), (0.9, 1.3)])
def test_worse_side_sets_swing(high, low):
    result, _, measured_high, measured_low = swing.half_gain_swing(*tanh_sweep(2500.0, high, low))
    assert result == pytest.approx(0.9 / (2 * np.sqrt(2)), rel=0.01)
    assert measured_high == pytest.approx(high / np.sqrt(2), rel=0.01)
    assert measured_low == pytest.approx(-low / np.sqrt(2), rel=0.01)


def test_inverted_gain_fails():
    sweep, vid, vod = tanh_sweep(2500.0, 1.2, 1.2)
    with pytest.raises(swing.SwingError):
        swing.half_gain_swing(sweep, -vid, vod)


def test_sweep_too_short_fails():
    sweep = np.linspace(-0.2, 0.2, 41)
    vod = sweep * 2500 / 2501
    with pytest.raises(swing.SwingError, match="stays above"):
        swing.half_gain_swing(sweep, sweep - vod, vod)


def test_output_never_crosses_zero():
    sweep, vid, vod = tanh_sweep(2500.0, 1.2, 1.2)
    with pytest.raises(swing.SwingError, match="cross zero"):
        swing.half_gain_swing(sweep, vid, vod + 2.0)


def test_main_prints_swing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_sweep(tmp_path / "sweep.dat", *tanh_sweep(2500.0, 1.0, 1.4))
    assert swing.main(["swing_v=sweep.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["swing_v"]) == pytest.approx(1.0 / (2 * np.sqrt(2)), rel=0.01)
    assert float(printed["swing_a0_db"]) == pytest.approx(20 * np.log10(2500), abs=0.1)


def test_main_fails_on_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main(["swing_v=absent.dat"]) == 1


def test_main_fails_on_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "sweep.dat"
    write_sweep(path, *tanh_sweep(2500.0, 1.2, 1.2))
    with open(path, "a") as handle:
        handle.write(" 1.7 nan-ish 0.0\n")
    assert swing.main(["swing_v=sweep.dat"]) == 1


def test_main_fails_on_truncated(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "sweep.dat"
    write_sweep(path, *tanh_sweep(2500.0, 1.2, 1.2))
    with open(path, "a") as handle:
        handle.write(" 1.7 0.0\n")
    assert swing.main(["swing_v=sweep.dat"]) == 1
