import math

import pytest

from rufsdm import noise

KT300 = noise.BOLTZMANN * 300.0


def log_grid(low, high, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (i / per_decade) for i in range(count + 1)]


def write(path, freq, psd):
    with open(path, "w") as handle:
        for f, s in zip(freq, psd):
            handle.write(f" {f:.9e}  {math.sqrt(s):.9e}\n")


def rc_psd(freq, resistance, capacitance):
    return [4 * KT300 * resistance / (1 + (2 * math.pi * f * resistance * capacitance) ** 2) for f in freq]


def test_kt_over_c_at_1pf(tmp_path):
    freq = log_grid(1.0, 1.0e13)
    write(tmp_path / "rc.txt", freq, rc_psd(freq, 1.0e3, 1.0e-12))
    read = noise.read_spectrum(tmp_path / "rc.txt")
    rms = math.sqrt(noise.integrate(*read))
    assert rms == pytest.approx(64.36e-6, rel=0.01)


def test_kt_over_c_does_not_depend_on_resistance():
    freq = log_grid(1.0, 1.0e13)
    small = noise.integrate(freq, rc_psd(freq, 100.0, 1.0e-12))
    large = noise.integrate(freq, rc_psd(freq, 1.0e5, 1.0e-12))
    assert small == pytest.approx(large, rel=0.01)


def test_integrate_between_limits():
    freq = [1.0, 10.0, 100.0, 1000.0, 1.0e4]
    flat = [2.0] * len(freq)
    assert noise.integrate(freq, flat, 1.0, 1.0e3) == pytest.approx(2.0 * 999.0)
    assert noise.integrate(freq, flat, 50.0, 500.0) == pytest.approx(2.0 * 450.0)


def flicker_psd(freq, white, corner, pole):
    return [white * (1 + corner / f) / (1 + (f / pole) ** 2) for f in freq]


def test_split_separates_flicker_from_thermal():
    freq = log_grid(1.0, 1.0e10)
    white, corner, pole = 1.0e-16, 2.0e3, 2.0e6
    thermal, flicker = noise.split(freq, flicker_psd(freq, white, corner, pole))
    assert thermal == pytest.approx(white * pole * math.pi / 2, rel=0.03)
    assert flicker == pytest.approx(white * corner * math.log(1.0e3), rel=0.03, abs=0)


def test_in_band_divides_by_the_oversampling_ratio():
    assert noise.in_band(128.0e-12) == pytest.approx(1.0e-6)
    assert noise.in_band(4.0e-12, osr=4) == pytest.approx(1.0e-6)


def referred(freq, psd, gain):
    return [s / gain ** 2 for s in psd]


def test_phase_two_is_referred_through_the_capacitor_ratio():
    freq = log_grid(1.0, 1.0e10)
    phase1 = (freq, rc_psd(freq, 1.0e3, 1.0e-12))
    charge = rc_psd(freq, 1.0e3, 25.0e-12)
    amplifier = (freq, flicker_psd(freq, 1.0e-16, 2.0e3, 2.0e6))
    thermal, _ = noise.input_referred(phase1, (freq, charge), (freq, referred(freq, charge, 0.2)), amplifier)
    expected = math.sqrt((KT300 / 1.0e-12 + KT300 / 25.0e-12 * 25.0) / noise.OSR)
    assert thermal == pytest.approx(expected, rel=0.02)
    doubled, _ = noise.input_referred(phase1, (freq, charge), (freq, referred(freq, charge, 0.4)), amplifier)
    assert doubled < 0.85 * thermal


def test_flicker_comes_from_the_amplifier_alone():
    freq = log_grid(1.0, 1.0e10)
    phase1 = (freq, rc_psd(freq, 1.0e3, 1.0e-12))
    charge = [s / f ** 2 for f, s in zip(freq, flicker_psd(freq, 4.0e-18, 2.0e3, 2.0e6))]
    amplifier = (freq, flicker_psd(freq, 1.0e-16, 2.0e3, 2.0e6))
    _, flicker = noise.input_referred(phase1, (freq, charge), (freq, referred(freq, charge, 0.2)), amplifier)
    assert flicker == pytest.approx(math.sqrt(1.0e-16 * 2.0e3 * math.log(1.0e3)), rel=0.03)


def test_density_outside_the_spectrum_fails():
    freq = log_grid(10.0, 1.0e4)
    with pytest.raises(noise.NoiseDataError):
        noise.density_at(freq, [1.0] * len(freq), 1.0)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "noise:" in capsys.readouterr().err


def test_garbled_spectrum_fails(tmp_path):
    (tmp_path / "bad.txt").write_text(" 1.0 2.0e-9\n 10.0 nan\n")
    with pytest.raises(noise.NoiseDataError):
        noise.read_spectrum(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text(" 1.0 2.0e-9 3.0\n")
    with pytest.raises(noise.NoiseDataError):
        noise.read_spectrum(tmp_path / "short.txt")


def test_falling_frequency_fails(tmp_path):
    freq = log_grid(1.0, 1.0e3)
    write(tmp_path / "f.txt", list(reversed(freq)), [1e-16] * len(freq))
    with pytest.raises(noise.NoiseDataError):
        noise.read_spectrum(tmp_path / "f.txt")


def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    freq = log_grid(1.0, 1.0e10)
    write(tmp_path / "noise_phase1.txt", freq, rc_psd(freq, 1.0e3, 1.0e-12))
    charge = flicker_psd(freq, 1.0e-16, 2.0e3, 2.0e6)
    write(tmp_path / "noise_phase2.txt", freq, charge)
    write(tmp_path / "noise_phase2_input.txt", freq, referred(freq, charge, 0.2))
    write(tmp_path / "noise_amplifier.txt", freq, flicker_psd(freq, 1.0e-16, 2.0e3, 2.0e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["thermal_uv", "flicker_uv", "chop_flicker_uv"]


def test_white_stays_white_when_chopped():
    freq = log_grid(1.0, 1.0e10)
    band, folded = noise.fold(freq, [3.0e-16] * len(freq))
    assert band[0] == 1.0 and band[-1] == pytest.approx(1.0e3)
    assert folded == pytest.approx([3.0e-16] * len(band), rel=1.0e-4, abs=0)


@pytest.mark.parametrize("harmonic", [1, 3, 5, 7, 51, 401])
def test_each_odd_harmonic_folds_with_its_weight(harmonic):
    # the density stands only between the even neighbours of one odd harmonic
    low, high = (harmonic - 1) * noise.CHOP_HZ, (harmonic + 1) * noise.CHOP_HZ
    freq = sorted(set(log_grid(1.0, 1.0e10)) | {low + (high - low) * i / 64 for i in range(65)} - {0.0})
    psd = [1.0e-16 if low < f < high else 0.0 for f in freq]
    _, folded = noise.fold(freq, psd)
    expected = 8 / (harmonic * math.pi) ** 2 * 1.0e-16
    assert folded == pytest.approx([expected] * len(folded), rel=1.0e-6, abs=0)


def test_flicker_far_below_the_chopping_frequency_folds_to_nearly_nothing():
    # pure 1/f with a 1 kHz corner on a white level w: each sideband pair at k fch gives about
    # 8/(k pi)^2 w fc/(k fch), and the odd sum of 1/k^3 is 7 zeta(3)/8
    white, corner = 1.0e-16, 1.0e3
    freq = log_grid(1.0, 1.0e10)
    psd = [white * corner / f for f in freq]
    band, folded = noise.fold(freq, psd)
    expected = 7 * 1.2020569 / math.pi ** 2 * white * corner / noise.CHOP_HZ
    assert folded == pytest.approx([expected] * len(folded), rel=0.01, abs=0)
    chopped = noise.integrate(band, folded, noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)
    assert chopped < 1.0e-3 * noise.integrate(freq, psd, noise.BAND_LOW_HZ, noise.BAND_HIGH_HZ)


def test_fold_fails_when_the_data_stop_short():
    freq = log_grid(1.0, 1.0e6)
    with pytest.raises(noise.NoiseDataError):
        noise.fold(freq, [1.0e-16] * len(freq))


def test_chopped_flicker_leaves_the_white_floor_out():
    # the pole lies far out, so the floor is the white level and the excess is 1/f up to the chopper
    freq = log_grid(1.0, 1.0e10)
    white, corner, pole = 1.0e-16, 2.0e3, 1.0e9
    chopped = noise.chopped_flicker(freq, flicker_psd(freq, white, corner, pole))
    expected = math.sqrt(7 * 1.2020569 / math.pi ** 2 * white * corner / noise.CHOP_HZ * 999.0)
    assert chopped == pytest.approx(expected, rel=0.02, abs=0)
    assert noise.chopped_flicker(freq, [white] * len(freq)) == 0.0
