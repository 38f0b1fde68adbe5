import numpy as np
import pytest

from measure import sfdr


def tone(count=769, periods=3, amplitude=0.535, spurs=()):
    phase = 2 * np.pi * np.arange(count) / count
    signal = 0.01 + amplitude * np.sin(periods * phase + 0.3)
    for spur_bin, spur_amplitude in spurs:
        signal += spur_amplitude * np.cos(spur_bin * phase)
    return signal


def write(path, samples):
    times = np.arange(len(samples)) * 244.140625e-9
    with open(path, "w") as handle:
        handle.write("time vheld\n")
        for time, value in zip(times, samples):
            handle.write(f" {time:.12e}  {value:.12e}\n")


@pytest.mark.parametrize("count, periods", [(769, 3), (257, 1)])
def test_known_spur_gives_its_level(count, periods):
    samples = tone(count, periods, spurs=[(3 * periods, 0.535e-4)])
    sfdr_db, amplitude, worst = sfdr.sfdr(samples, periods)
    assert sfdr_db == pytest.approx(80.0, abs=0.01)
    assert amplitude == pytest.approx(0.535, rel=1e-6)
    assert worst == 3 * periods


@pytest.mark.parametrize("large, small", [(6, 9), (9, 6)])
def test_worst_of_two_spurs_in_either_order(large, small):
    samples = tone(spurs=[(large, 0.535e-3), (small, 0.535e-5)])
    sfdr_db, _, worst = sfdr.sfdr(samples, 3)
    assert worst == large
    assert sfdr_db == pytest.approx(60.0, abs=0.01)


def test_sign_and_offset_do_not_matter():
    samples = tone(amplitude=-0.535, spurs=[(9, 0.535e-4)]) + 0.4
    assert sfdr.sfdr(samples, 3)[0] == pytest.approx(80.0, abs=0.01)


def test_tone_in_wrong_bin_fails():
    with pytest.raises(sfdr.SampleError):
        sfdr.sfdr(tone(periods=5, spurs=[(9, 1e-4)]), 3)


def test_too_short_record_fails():
    with pytest.raises(sfdr.SampleError):
        sfdr.sfdr(tone(count=100, periods=1), 1)


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "samples.txt"
    write(path, tone(spurs=[(9, 0.535e-4)]))
    assert sfdr.main([str(path), "--samples", "769", "--bin", "3"]) == 0
    output = capsys.readouterr().out
    assert "sfdr_db = 80.00" in output
    assert "tone_mv = 535.000" in output


def test_missing_file_fails(tmp_path):
    assert sfdr.main([str(tmp_path / "absent.txt"), "--samples", "769", "--bin", "3"]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("")
    assert sfdr.main([str(path), "--samples", "769", "--bin", "3"]) == 1


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write(path, tone()[:700])
    assert sfdr.main([str(path), "--samples", "769", "--bin", "3"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write(path, tone())
    text = path.read_text().splitlines()
    text[200] = " 4.8e-05  nan-ish"
    path.write_text("\n".join(text) + "\n")
    assert sfdr.main([str(path), "--samples", "769", "--bin", "3"]) == 1


def test_cut_last_line_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write(path, tone())
    path.write_text(path.read_text()[:-20])
    assert sfdr.main([str(path), "--samples", "769", "--bin", "3"]) == 1
