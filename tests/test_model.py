import math
import os
import subprocess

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


def trace_run(image, folder, parameters, cycles=40, dc_v=0.1, state=(0.02, -0.01, 1)):
    """A run from a state with the testbench's trace: (y used, v1 end, v1 held, v2 end, v2 held, y new)."""
    path = folder / "model.params"
    path.write_text("".join(f"{name} 0 {value!r}\n" for name, value in parameters.items()))
    trace = folder / "run.trace"
    v1, v2, y = state
    command = ["vvp", "-n", image, f"+params={path}", f"+bits={folder / 'run.bits'}", f"+cycles={cycles}",
               f"+dc={dc_v}", f"+v1_start={v1}", f"+v2_start={v2}", f"+y_start={y}", f"+trace={trace}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "model run complete" in result.stdout, result.stdout + result.stderr
    rows = []
    for line in trace.read_text().splitlines():
        fields = line.split()
        rows.append((int(fields[0]), *(float(field) for field in fields[1:5]), int(fields[5])))
    assert len(rows) == cycles
    return rows


def test_coefficients_offsets_and_steps_act_as_stated(image, tmp_path):
    # ideal amplifiers and settling by default, so each update is the charge equation alone
    known = {"a1": 0.199, "r1": 0.2012, "offset1": -3e-4, "step1": 2e-4, "step1_y": 7e-4, "step1_x": -6e-4,
             "a2": 0.251, "b2": 0.0987, "offset2": 1e-4, "step2": -2e-4, "step2_y": 3e-4}
    dc_v = 0.1
    rows = trace_run(image, tmp_path, known, dc_v=dc_v)
    v1, v2 = 0.02, -0.01
    for used, v1_end, v1_held, v2_end, v2_held, new in rows:
        assert v1_end == pytest.approx(v1 + known["a1"] * dc_v - known["r1"] * 0.5 * used + known["offset1"],
                                       abs=1e-12)
        assert v2_end == pytest.approx(v2 + known["a2"] * v1 - known["b2"] * 0.5 * used + known["offset2"],
                                       abs=1e-12)
        assert v1_held - v1_end == pytest.approx(known["step1"] + known["step1_y"] * used + known["step1_x"] * dc_v,
                                                 abs=1e-12)
        assert v2_held - v2_end == pytest.approx(known["step2"] + known["step2_y"] * used, abs=1e-12)
        # the comparator decides on v2 after its step
        assert new == (1 if v2_held > 0 else -1)
        v1, v2 = v1_held, v2_held
    assert {row[0] for row in rows} == {1, -1}


def test_the_step_decides_a_close_decision(image, tmp_path):
    # v2 ends phase 2 just below zero; a step of +1 mV for a +1 decision lifts it over
    base = {"a1": 0.0, "r1": 0.0, "a2": 0.0, "b2": 0.0, "offset2": -5e-4}
    plain = trace_run(image, tmp_path, base, cycles=2, dc_v=0.0, state=(0.0, 0.0, 1))
    stepped = trace_run(image, tmp_path, {**base, "step2_y": 1e-3}, cycles=2, dc_v=0.0, state=(0.0, 0.0, 1))
    assert plain[0][5] == -1
    assert stepped[0][5] == 1
