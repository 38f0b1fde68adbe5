import numpy as np
import pytest

from measure import sndr

RECORD = 65536
TONE = 37
SETTLE = 4096


def sine(tone_bin=TONE, amplitude=0.5, phase=0.0, count=RECORD):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / RECORD + phase)


def ideal_loop(x):
    """+1/-1 bits of the ideal Boser-Wooley loop (both gains 0.5) for an input x[n] in FS."""
    bits = np.empty(len(x))
    state1 = state2 = 0.0
    for k, value in enumerate(x.tolist()):
        d = 1.0 if state2 >= 0 else -1.0
        bits[k] = d
        state2 += 0.5 * (state1 - d)
        state1 += 0.5 * (value - d)
    return bits


def loop_record(tone_bin=TONE, amplitude=0.5):
    """The counted record after SETTLE cycles of the same tone, input phase 0 at its first sample."""
    n = np.arange(-SETTLE, RECORD)
    bits = ideal_loop(amplitude * np.sin(2 * np.pi * tone_bin * n / RECORD))
    return bits[SETTLE:]


@pytest.fixture(scope="module")
def loop_bits():
    return loop_record()


def fitted_sqnr(bits, tone_bin=TONE, band_bin=256):
    """SQNR from a sine fit (sin, cos, DC) to the brick-wall-filtered band, rectangular record."""
    spectrum = np.fft.rfft(bits)
    spectrum[band_bin + 1:] = 0.0
    in_band = np.fft.irfft(spectrum, len(bits))
    angle = 2 * np.pi * tone_bin * np.arange(len(bits)) / len(bits)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, in_band, rcond=None)
    residual = in_band - basis @ coefficients
    signal_power = (coefficients[0] ** 2 + coefficients[1] ** 2) / 2
    return 10 * np.log10(signal_power / np.mean(residual ** 2)), np.arctan2(coefficients[1], coefficients[0])


def write_bits(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "-1\n" for bit in bits))


# KNOWN ANSWERS
def test_white_noise_gives_its_snr():
    # 512 kHz band, 8185 noise bins, so the estimate scatters by about 0.05 dB
    band = 512e3
    band_bin = 8192
    noise_bins = band_bin - sndr.LOBE - (2 * sndr.LOBE + 1)
    sigma = 2e-3
    expected = 10 * np.log10((0.5 ** 2 / 2) / (2 * noise_bins * sigma ** 2 / RECORD))
    noise = np.random.default_rng(7).standard_normal(RECORD)

    measured = sndr.analyse(sine() + sigma * noise, TONE, band=band)["sndr_db"]
    assert measured == pytest.approx(expected, abs=0.5)

    doubled = sndr.analyse(sine() + np.sqrt(2) * sigma * noise, TONE, band=band)["sndr_db"]
    assert abs(doubled - expected) > 2.5
    assert doubled == pytest.approx(expected - 3.01, abs=0.5)


def test_tones_in_every_noise_bin_give_exact_snr():
    # Tones three bins apart from bin 4 to 255, away from the signal lobe, keep
    # their Hann lobes apart and inside the counted noise bins, so the answer is exact.
    rng = np.random.default_rng(11)
    bins = [k for k in range(sndr.LOBE + 2, 256, 3) if abs(k - TONE) > sndr.LOBE + 1]
    amplitude = 1e-4
    n = np.arange(RECORD)
    noise = sum(amplitude * np.cos(2 * np.pi * k * n / RECORD + rng.uniform(0, 2 * np.pi)) for k in bins)
    expected = 10 * np.log10(0.5 ** 2 / (len(bins) * amplitude ** 2))

    result = sndr.analyse(sine() + noise, TONE)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.01)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["band_bin"] == 256


def test_ideal_loop_matches_a_sine_fit(loop_bits):
    result = sndr.sndr(loop_bits, TONE)
    fitted, phase = fitted_sqnr(loop_bits)
    assert result["sndr_db"] == pytest.approx(fitted, abs=1.0)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    # the loop delays the tone by two samples
    assert phase == pytest.approx(-2 * np.pi * TONE * 2 / RECORD, abs=1e-3)


def test_ideal_loop_is_in_the_expected_range(loop_bits):
    assert 80 < sndr.sndr(loop_bits, TONE)["sndr_db"] < 92


# REFUSALS
@pytest.mark.parametrize("moved", [TONE - 1, TONE + 1])
def test_tone_one_bin_away_fails(moved):
    bits = loop_record(tone_bin=moved)
    with pytest.raises(sndr.SndrError, match="peak"):
        sndr.sndr(bits, TONE)


def test_reversed_tone_fails(loop_bits):
    with pytest.raises(sndr.SndrError, match="sign"):
        sndr.sndr(-loop_bits, TONE)


def test_told_sign_and_phase_are_used(loop_bits):
    assert sndr.sndr(-loop_bits, TONE, sign=-1)["sndr_db"] > 80
    cosine = sine(phase=np.pi / 2) + 1e-4 * np.random.default_rng(3).standard_normal(RECORD)
    assert sndr.analyse(cosine, TONE, phase=np.pi / 2)["sndr_db"] > 40
    with pytest.raises(sndr.SndrError, match="sign"):
        sndr.analyse(cosine, TONE, phase=-np.pi / 2)


@pytest.mark.parametrize("count", [0, RECORD - 1, RECORD // 2])
def test_short_stream_fails(loop_bits, count):
    with pytest.raises(sndr.SndrError):
        sndr.sndr(loop_bits[:count], TONE)


def test_long_stream_fails(loop_bits):
    with pytest.raises(sndr.SndrError, match="more than"):
        sndr.sndr(np.concatenate([loop_bits, loop_bits[:10]]), TONE)


@pytest.mark.parametrize("bad", [0.0, 0.5, np.nan])
def test_values_other_than_plus_minus_one_fail(loop_bits, bad):
    bits = loop_bits.copy()
    bits[1000] = bad
    with pytest.raises(sndr.SndrError, match="other than"):
        sndr.sndr(bits, TONE)


def test_zero_one_stream_fails(loop_bits):
    with pytest.raises(sndr.SndrError):
        sndr.sndr((loop_bits + 1) / 2, TONE)


@pytest.mark.parametrize("tone_bin", [2, 255, 300])
def test_tone_outside_the_band_fails(loop_bits, tone_bin):
    with pytest.raises(sndr.SndrError, match="band"):
        sndr.sndr(loop_bits, tone_bin)


# COMMAND LINE
def test_file_round_trip(tmp_path, capsys, loop_bits):
    path = tmp_path / "model_bits.txt"
    write_bits(path, loop_bits)
    assert sndr.main([str(path), "--record", "65536", "--bin", "37"]) == 0
    output = capsys.readouterr().out
    expected = sndr.sndr(loop_bits, TONE)["sndr_db"]
    assert f"sndr_db = {expected:.2f}" in output
    assert "signal_dbfs = -6.02" in output


def test_plus_signs_are_read(tmp_path, loop_bits):
    path = tmp_path / "model_bits.txt"
    path.write_text("".join("+1\n" if bit > 0 else "-1\n" for bit in loop_bits))
    assert sndr.main([str(path), "--bin", "37"]) == 0


@pytest.mark.parametrize("garble", ["0", "1.5", "one", "", "1 -1", "-1e"])
def test_garbled_line_fails(tmp_path, capsys, loop_bits, garble):
    path = tmp_path / "model_bits.txt"
    write_bits(path, loop_bits)
    lines = path.read_text().splitlines()
    lines[30000] = garble
    path.write_text("\n".join(lines) + "\n")
    assert sndr.main([str(path), "--record", "65536", "--bin", "37"]) == 1
    error = capsys.readouterr().err
    assert "line 30001" in error and len(error.strip().splitlines()) == 1


def test_truncated_file_fails(tmp_path, capsys, loop_bits):
    path = tmp_path / "model_bits.txt"
    write_bits(path, loop_bits[:60000])
    assert sndr.main([str(path), "--record", "65536", "--bin", "37"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / "model_bits.txt"
    path.write_text("")
    assert sndr.main([str(path), "--bin", "37"]) == 1
    assert sndr.main([str(tmp_path / "absent.txt"), "--bin", "37"]) == 1


def test_wrong_bin_on_the_command_line_fails(tmp_path, loop_bits):
    path = tmp_path / "model_bits.txt"
    write_bits(path, loop_bits)
    assert sndr.main([str(path), "--bin", "38"]) == 1
