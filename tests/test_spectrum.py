import math

import numpy as np
import pytest

from rufsdm import spectrum

N = 1 << 17
BIN = 101


def sine(amplitude, tone_bin=BIN, count=N):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.3)


def noise(sigma, count=N, seed=5):
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def write(path, text):
    path.write_text(text)
    return path


def ideal_loop(x):
    """Decisions of the ideal loop, two delaying integrators with a1 = 1/5 and a2 = 1/4."""
    v1 = v2 = 0.0
    bits = np.empty(len(x))
    for n, value in enumerate(x.tolist()):
        y = 1.0 if v2 >= 0 else -1.0
        bits[n] = y
        v1, v2 = v1 + 0.2 * (value - y), v2 + 0.25 * v1 - 0.1 * y
    return bits


def test_snr_of_white_noise_of_known_power():
    count = 1 << 20
    amplitude, sigma = 0.5, 4e-3
    result = spectrum.analyse(sine(amplitude, 809, count) + noise(sigma, count), 809)

    # bins 3 to 4096 are in band, less the five of the tone
    share = ((4096 - 3 + 1) - 5) / (count / 2)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * share))
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.snr_db == pytest.approx(expected, abs=0.2)


def test_third_harmonic_sets_the_sfdr():
    amplitude = 0.5
    x = sine(amplitude) + amplitude * 10 ** (-90 / 20) * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N)
    result = spectrum.analyse(x + noise(1e-6), BIN)
    assert result.spur_bin == 3 * BIN
    assert result.sfdr_db == pytest.approx(90.0, abs=0.5)
    assert result.sndr_db == pytest.approx(90.0, abs=0.5)
    assert result.snr_db > result.sndr_db + 20


def test_spur_above_the_tone_gives_a_negative_sfdr():
    # a loop that oscillates: an in-band spur 10 dB above a -60 dBFS tone
    tone = 1e-3 * np.sin(2 * np.pi * BIN * np.arange(N) / N)
    spur = 1e-3 * 10 ** (10 / 20) * np.sin(2 * np.pi * 400 * np.arange(N) / N)
    result = spectrum.analyse(tone + spur + noise(1e-7), BIN)
    assert result.spur_bin == 400
    assert result.sfdr_db == pytest.approx(-10.0, abs=0.1)
    assert result.sndr_db == pytest.approx(-10.0, abs=0.1)


def test_doubling_the_amplitude_adds_6_db():
    floor = noise(1e-4)
    small = spectrum.analyse(sine(0.25) + floor, BIN)
    large = spectrum.analyse(sine(0.5) + floor, BIN)
    assert large.level_dbfs - small.level_dbfs == pytest.approx(6.02, abs=0.01)
    assert large.sndr_db - small.sndr_db == pytest.approx(6.02, abs=0.01)
    assert large.level_dbfs == pytest.approx(-6.02, abs=0.01)


def test_full_scale_sine_is_0_dbfs():
    result = spectrum.analyse(sine(1.0) + noise(1e-4), BIN)
    assert result.level_dbfs == pytest.approx(0.0, abs=0.01)
    volts = spectrum.analyse(0.5 * (sine(1.0) + noise(1e-4)), BIN, full_scale=0.5)
    assert volts.level_dbfs == pytest.approx(0.0, abs=0.01)


def test_dc_and_out_of_band_components_are_not_counted():
    clean = spectrum.analyse(sine(0.5) + noise(1e-4), BIN)
    tone = 0.01 * np.sin(2 * np.pi * 514 * np.arange(N) / N)
    shifted = spectrum.analyse(sine(0.5) + noise(1e-4) + 0.2 + tone, BIN)
    assert shifted.sndr_db == pytest.approx(clean.sndr_db, abs=0.01)

    # the same tone three bins lower lies inside the band edge at bin 512
    tone = 0.01 * np.sin(2 * np.pi * 511 * np.arange(N) / N)
    inside = spectrum.analyse(sine(0.5) + noise(1e-4) + tone, BIN)
    assert inside.spur_bin == 511
    assert inside.sfdr_db == pytest.approx(20 * math.log10(0.5 / 0.01), abs=0.1)


@pytest.mark.parametrize("tone_bin", [0, 2, 4, 511, 600])
def test_tone_outside_the_band_or_in_dc_fails(tone_bin):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(0.5, tone_bin) + noise(1e-4), tone_bin)


def test_bad_records_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(sine(0.5)[:-1], BIN)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.zeros(N), BIN)



def test_wrong_tone_bin_reads_far_below_zero():
    # the tone lies outside the bins analysed, so it counts as distortion and no row can pass
    result = spectrum.analyse(sine(0.5) + noise(1e-4), 131)
    assert result.spur_bin == BIN
    assert result.sndr_db < -40
    assert result.sfdr_db < -40


def test_ideal_loop_gives_the_planned_sqnr():
    tone_bin = spectrum.coherent_bin(250.0, N)
    assert tone_bin == 127
    result = spectrum.analyse(ideal_loop(sine(0.5, tone_bin)), tone_bin)
    assert result.level_dbfs == pytest.approx(-6.02, abs=0.05)
    assert result.sndr_db == pytest.approx(84.6, abs=1.0)


def test_dynamic_range_of_a_small_input():
    count = 1 << 20
    amplitude, sigma = 1e-3, 4e-3
    share = ((4096 - 3 + 1) - 5) / (count / 2)
    expected = 10 * math.log10(0.5 / (sigma ** 2 * share))
    dr = spectrum.dynamic_range(sine(amplitude, 809, count) + noise(sigma, count), 809, -60.0)
    assert dr == pytest.approx(expected, abs=0.2)
    # a loop that loses 10 dB of the small tone reads 10 dB less dynamic range; the noise in
    # the tone's bins moves the tone power by about 0.2 dB rms at this level
    lost = spectrum.dynamic_range(sine(amplitude * 10 ** (-10 / 20), 809, count) + noise(sigma, count), 809, -60.0)
    assert lost == pytest.approx(expected - 10.0, abs=0.6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range(sine(0.5, 809, count) + noise(sigma, count), 809, -6.0)


def test_coherent_bin_is_an_odd_prime_near_the_frequency():
    assert spectrum.coherent_bin(1e3, N) == 509
    assert spectrum.coherent_bin(250.0, 1 << 20) == 1021
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(0.0, N)


def test_read_maps_one_to_plus_one(tmp_path):
    ones = spectrum.read_bitstream(write(tmp_path / "ones.txt", "1\n" * 64))
    assert ones.mean() == 1.0
    bits = spectrum.read_bitstream(write(tmp_path / "bits.txt", "1\n0\n0\n1"), length=4)
    assert bits.tolist() == [1.0, -1.0, -1.0, 1.0]


@pytest.mark.parametrize("text", ["", "1\n0\n2\n", "1\nx\n", "1\n\n0\n", "1 \n0\n", "1\r\n0\r\n"])
def test_garbled_bitstream_fails(tmp_path, text):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bitstream(write(tmp_path / "bits.txt", text))


def test_missing_file_and_wrong_length_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bitstream(tmp_path / "none.txt")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_bitstream(write(tmp_path / "bits.txt", "1\n0\n" * 8), length=N)


def test_command_line(tmp_path, capsys):
    tone_bin = spectrum.coherent_bin(250.0, N)
    bits = ideal_loop(sine(0.5, tone_bin))
    path = write(tmp_path / "bits.txt", "".join("1\n" if b > 0 else "0\n" for b in bits))
    assert spectrum.main([str(path), "--tone-bin", str(tone_bin), "--length", str(N)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["sndr_db"]) == pytest.approx(84.6, abs=1.0)
    assert float(lines["sfdr_db"]) > float(lines["sndr_db"])
    assert spectrum.main([str(tmp_path / "none.txt"), "--tone-bin", str(tone_bin)]) == 1
    assert spectrum.main([str(path), "--tone-bin", "600"]) == 1
