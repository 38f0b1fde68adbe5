import numpy as np
import pytest

from measure import noise

FREQUENCY = np.logspace(0, 10, 201)


def single_pole(gain, crossing):
    # crossing is where |T| = 1, so the closed loop has its pole there
    return gain / (1 + 1j * FREQUENCY * gain / crossing)


def write_loop(path, loop):
    with open(path, "w") as handle:
        handle.write(" frequency tr ti\n")
        for f, value in zip(FREQUENCY, loop):
            handle.write(f" {f:.7e} {value.real:.7e} {value.imag:.7e}\n")


def write_density(path, frequency, density):
    with open(path, "w") as handle:
        handle.write(" frequency inoise_spectrum\n")
        for f, value in zip(frequency, density):
            handle.write(f" {f:.7e} {value:.7e}\n")


def test_single_pole_bandwidth():
    bandwidth = noise.noise_bandwidth(FREQUENCY, single_pole(3000.0, 40e6))
    assert bandwidth == pytest.approx(np.pi / 2 * 40e6, rel=0.01)


def test_feedthrough_floor_is_left_out():
    # a floor of 0.03 above 3 GHz would add 0.9 MHz a decade if it were integrated
    loop = single_pole(3000.0, 40e6) + 0.03 * (FREQUENCY > 3e9)
    bandwidth = noise.noise_bandwidth(FREQUENCY, loop)
    assert bandwidth == pytest.approx(np.pi / 2 * 40e6, rel=0.02)


def test_inverted_loop_fails():
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.noise_bandwidth(FREQUENCY, -single_pole(3000.0, 40e6))


def test_low_loop_gain_fails():
    with pytest.raises(noise.NoiseError, match="below 0 dB"):
        noise.noise_bandwidth(FREQUENCY, single_pole(0.5, 40e6))


def test_loop_not_rolled_off_fails():
    with pytest.raises(noise.NoiseError, match="rolled off"):
        noise.noise_bandwidth(FREQUENCY, single_pole(3000.0, 2e9))


def test_white_density_of_flat_spectrum():
    frequency = np.linspace(1e6, 10e6, 91)
    assert noise.white_density(frequency, np.full(91, 20e-9), 1e6, 10e6) == pytest.approx(20e-9)


def test_white_density_is_rms_not_mean():
    # density stepping from 10 to 30 nV at 5.5 MHz: rms is sqrt(500) nV, mean 20 nV
    frequency = np.linspace(1e6, 10e6, 9001)
    density = np.where(frequency < 5.5e6, 10e-9, 30e-9)
    assert noise.white_density(frequency, density, 1e6, 10e6) == pytest.approx(
        np.sqrt(500) * 1e-9, rel=0.002)


def test_white_band_not_covered():
    frequency = np.linspace(1e6, 5e6, 41)
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.white_density(frequency, np.full(41, 20e-9), 1e6, 10e6)


def test_sampled_noise():
    # 24 nV/rtHz over 53 MHz folded into a 1/128 band
    assert noise.sampled_noise(24e-9, 53e6, 128) == pytest.approx(15.44e-6, rel=0.002)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path / "loop.dat", single_pole(3000.0, 30e6))
    frequency = np.linspace(1e6, 10e6, 91)
    write_density(tmp_path / "density.dat", frequency, np.full(91, 16e-9))
    assert noise.main(["density.dat", "loop.dat"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["white_nv"]) == pytest.approx(16.0, rel=0.001)
    assert float(printed["nbw_mhz"]) == pytest.approx(np.pi / 2 * 30, rel=0.01)
    expected = np.sqrt((16e-9) ** 2 * np.pi / 2 * 30e6 / 128) * 1e6
    assert float(printed["sampled_noise_uv"]) == pytest.approx(expected, rel=0.01)


def test_main_fails_on_missing_loop(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.linspace(1e6, 10e6, 91)
    write_density(tmp_path / "density.dat", frequency, np.full(91, 16e-9))
    assert noise.main(["density.dat", "absent.dat"]) == 1


def test_main_fails_on_garbled_density(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path / "loop.dat", single_pole(3000.0, 30e6))
    (tmp_path / "density.dat").write_text(" frequency inoise_spectrum\n 1e6 2e-8\n 2e6 x\n")
    assert noise.main(["density.dat", "loop.dat"]) == 1


def test_main_fails_on_empty_density(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop(tmp_path / "loop.dat", single_pole(3000.0, 30e6))
    (tmp_path / "density.dat").write_text("")
    assert noise.main(["density.dat", "loop.dat"]) == 1
