import math
import os

import pytest

from rufsdm import model, spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = 1 << 15
LEVEL_V = model.amplitude(-6.0)
QUANTIZATION_UV = 10.4


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(ROOT, str(tmp_path_factory.mktemp("model")))


def run(image, folder, parameters, record=RECORD):
    path = folder / "model.params"
    path.write_text("".join(f"{name} 0 {value}\n" for name, value in parameters.items()))
    return run_file(image, folder, path, record)


def run_file(image, folder, path, record=RECORD):
    tone_bin = spectrum.coherent_bin(model.TONE_HZ, record)
    bits, peaks = model.simulate(image, str(folder), "test", str(path), record, tone_bin, LEVEL_V, seed=3)
    return spectrum.analyse(spectrum.read_bitstream(bits, record), tone_bin), peaks


def expected_sndr(noise_uv):
    return 20 * math.log10(LEVEL_V / math.sqrt(2) / math.hypot(noise_uv, QUANTIZATION_UV) * 1e6)


def test_ideal_loop_has_the_planned_swing_and_sqnr(image, tmp_path):
    result, peaks = run(image, tmp_path, {})
    assert result.sndr_db == pytest.approx(84.6, abs=1.5)
    assert peaks["v1_peak"] == pytest.approx(0.27, abs=0.02)
    assert peaks["v2_peak"] == pytest.approx(0.10, abs=0.02)


def test_thermal_noise_sets_the_sndr(image, tmp_path):
    result, _ = run(image, tmp_path, {"thermal": 200e-6}, 2 * RECORD)
    assert result.sndr_db == pytest.approx(expected_sndr(200), abs=0.5)


def test_double_thermal_noise_costs_6_db(image, tmp_path):
    low, _ = run(image, tmp_path, {"thermal": 200e-6})
    high, _ = run(image, tmp_path, {"thermal": 400e-6})
    assert low.sndr_db - high.sndr_db == pytest.approx(6.0, abs=0.6)


def test_flicker_noise_sets_the_sndr(image, tmp_path):
    # the analysis leaves out the dc bins, which hold the flicker below bin 3
    # a longer record, because few bins hold most of the flicker
    record = 4 * RECORD
    low_hz = spectrum.DC_BINS * spectrum.CLOCK_HZ / record
    counted_uv = 300 * math.sqrt(math.log(1000 / low_hz) / math.log(1000))
    result, _ = run(image, tmp_path, {"flicker": 300e-6}, record)
    assert result.sndr_db == pytest.approx(expected_sndr(counted_uv), abs=1.0)


def test_low_gain_costs_sndr(image, tmp_path):
    ideal, _ = run(image, tmp_path, {})
    path = tmp_path / "model.params"
    lines = [f"error{which} {k} {(-0.8 + 0.05 * k) / 10}\n" for k in range(33) for which in (1, 2)]
    path.write_text("".join(lines))
    leaky, _ = run_file(image, tmp_path, path)
    assert leaky.sndr_db < ideal.sndr_db - 6
    assert leaky.level_dbfs < ideal.level_dbfs - 0.2


def test_slow_slewing_costs_sndr(image, tmp_path):
    ideal, _ = run(image, tmp_path, {})
    slow, _ = run(image, tmp_path, {"slew1": 0.05e6, "kick1": -1.0, "tau1": 50e-9})
    assert slow.sndr_db < ideal.sndr_db - 6


def test_zero_transfer_leaves_the_spectrum_unchanged(image, tmp_path):
    default, _ = run(image, tmp_path, {})
    explicit, _ = run(image, tmp_path, {"transfer2": 0.0, "transfer3": 0.0})
    assert explicit.sfdr_db == default.sfdr_db
    assert explicit.sndr_db == default.sndr_db
    assert default.sfdr_db > 80


@pytest.mark.parametrize("name, coefficient", [("transfer3", 0.064), ("transfer2", 8e-3)])
def test_static_transfer_sets_the_harmonic(image, tmp_path, name, coefficient):
    # either coefficient gives a harmonic at -60 dBc for a 0.25 V peak
    ideal, _ = run(image, tmp_path, {})
    distorted, _ = run(image, tmp_path, {name: coefficient})
    assert distorted.sfdr_db == pytest.approx(60.0, abs=1.5)
    assert distorted.sfdr_db < ideal.sfdr_db - 20


def test_missing_second_feedback_breaks_the_loop(image, tmp_path):
    result, _ = run(image, tmp_path, {"b2": 0.0})
    assert result.sndr_db < 40


def test_mean_at_dc_matches_the_input(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("")
    assert model.mean_at_dc(ROOT, str(tmp_path), str(path)) == pytest.approx(0.4, abs=0.012)


def test_relative_folder_runs(tmp_path, monkeypatch):
    # make model names its folder from the project's root
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "model.params").write_text("")
    monkeypatch.chdir(tmp_path)
    image = model.compile_model(ROOT, "out")
    bits, _ = model.simulate(image, "out", "relative", "out/model.params", 64)
    assert len(spectrum.read_bitstream(bits, 64)) == 64


@pytest.mark.parametrize("text", ["a1 0\n", "nonsense 0 1.0\n", "a1 0 x\n"])
def test_bad_parameter_files_fail(image, tmp_path, text):
    path = tmp_path / "model.params"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.simulate(image, str(tmp_path), "bad", str(path), 64)


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(model.ModelError):
        model.simulate(image, str(tmp_path), "missing", str(tmp_path / "none.params"), 64)


def test_swing_holds_the_kick(image, tmp_path):
    _, plain = run(image, tmp_path, {})
    _, kicked = run(image, tmp_path, {"kick1": -0.2, "kick2": -0.2})
    assert plain["v1_swing"] == pytest.approx(plain["v1_peak"], abs=1e-4)
    assert kicked["v1_swing"] > kicked["v1_peak"] + 0.01
    assert kicked["v2_swing"] > kicked["v2_peak"]
    assert kicked["clip1"] == 0.8 and kicked["clip2"] == 0.8
