import math

import pytest

from rufsdm import blocks, waveform

PERIOD = blocks.PERIOD_S


def sweep_log(points):
    return "\n".join(f"gain_point = {held} {gain}" for held, gain in points) + "\n"


def test_constant_gain_gives_a_straight_table():
    points = blocks.gain_points(sweep_log([(v / 10, 1000.0) for v in range(-8, 9)]))
    table = blocks.input_table(points)
    for k, error in enumerate(table):
        assert error == pytest.approx((blocks.TABLE_START_V + k * blocks.TABLE_STEP_V) / 1000, abs=1e-9)


def test_table_follows_the_sign_of_the_output():
    points = blocks.gain_points(sweep_log([(v / 10, 1000.0 * 2 ** (v / 5)) for v in range(-5, 6)]))
    table = blocks.input_table(points)
    assert table[0] < 0 < table[-1]
    assert abs(table[0]) > abs(table[-1])


def test_clip_level_is_the_smaller_side():
    points = [(v / 20, 1000.0 if abs(v / 20) < 0.6 else 50.0) for v in range(-16, 17)]
    points = [(v, g if v > -0.5 else 50.0) for v, g in points]
    assert blocks.clip_level(blocks.gain_points(sweep_log(points))) == pytest.approx(0.5, abs=0.05)
    mirrored = [(-v, g) for v, g in points]
    assert blocks.clip_level(blocks.gain_points(sweep_log(mirrored))) == pytest.approx(0.5, abs=0.05)


def test_garbled_or_one_sided_sweeps_fail():
    with pytest.raises(blocks.BlockError):
        blocks.gain_points("gain_point = 0.1 x\n" + sweep_log([(v / 10, 1e3) for v in range(-5, 6)]))
    with pytest.raises(blocks.BlockError):
        blocks.gain_points(sweep_log([(v / 10, 1e3) for v in range(0, 8)]))
    with pytest.raises(blocks.BlockError):
        blocks.gain_points(sweep_log([(v / 10, -1e3) for v in range(-5, 6)]))
    with pytest.raises(blocks.BlockError):
        blocks.gain_points("")


def step_wave(start, step, kick, slew, tau, rise, length=1.9e-6, points=4000):
    """A phase-2 step as the model has it: a kick, slewing down to slew*tau, then one pole."""
    time_s, wave = [], []
    distance = abs(step) * (1 - kick)
    sign = 1 if step > 0 else -1
    linear = slew * tau
    slewing = max(0.0, (distance - linear) / slew)
    for k in range(points + 1):
        t = k * length / points - 5e-9
        if t < 0:
            time_s.append(rise + k * length / points)
            wave.append(start)
            continue
        if t < slewing:
            left = distance - slew * t
        else:
            left = min(distance, linear) * math.exp(-(t - slewing) / tau)
        time_s.append(rise + k * length / points)
        wave.append(start + step - sign * left)
    return time_s, wave


@pytest.mark.parametrize("step", [0.15, -0.15])
def test_step_response_recovers_kick_slew_and_tau(step):
    time_s, wave = step_wave(0.05, step, -1.5, 1.0e6, 30e-9, rise=2e-6)
    found = blocks.step_response(time_s, wave, time_s[0], time_s[-1])
    assert found["kick"] == pytest.approx(-1.5, rel=0.02)
    assert found["slew"] == pytest.approx(1.0e6, rel=0.05)
    assert found["tau"] == pytest.approx(30e-9, rel=0.2)
    assert found["step"] == pytest.approx(step, rel=1e-3)


def test_step_without_kick_or_slewing():
    time_s, wave = step_wave(0.0, 0.05, 0.0, 1.0e9, 40e-9, rise=0.0)
    found = blocks.step_response(time_s, wave, time_s[0], time_s[-1])
    assert found["kick"] == 0.0
    assert found["tau"] == pytest.approx(40e-9, rel=0.2)


def settling_file(path, a1, a2, b2, vdd=1.2):
    """A settling.txt whose phase-1 levels follow the given coefficients, with square phase-2 pulses."""
    v1, v2 = [0.0], [0.0]
    for x, y in zip(blocks.STEP_INPUTS_V, blocks.STEP_DECISIONS):
        v2.append(v2[-1] + a2 * v1[-1] - b2 * blocks.REFERENCE_V * y)
        v1.append(v1[-1] + a1 * (x - blocks.REFERENCE_V * y))
    first = blocks.STEP_CYCLES[0]
    rows = []
    steps = 400
    for k in range((first + len(v1) + 1) * steps):
        t = k * PERIOD / steps
        cycle = int(t / PERIOD)
        inside = t - cycle * PERIOD
        index = min(max(cycle - first + (inside > PERIOD / 2 + 20e-9), 0), len(v1) - 1)
        phase = vdd if PERIOD / 2 + 10e-9 < inside < PERIOD - 10e-9 else 0.0
        values = [v1[index] / 2, -v1[index] / 2, v2[index] / 2, -v2[index] / 2, phase, vdd]
        rows.append(" ".join(f"{t:.9e} {value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_coefficients_are_recovered(tmp_path):
    path = tmp_path / "settling.txt"
    settling_file(path, 0.2, 0.25, 0.1)
    found = blocks.settling(str(path), 1.2)
    assert found["a1"] == pytest.approx(0.2, rel=1e-3)
    assert found["a2"] == pytest.approx(0.25, rel=1e-3)
    assert found["b2"] == pytest.approx(0.1, rel=1e-3)


def test_a_swapped_reference_shows_as_a_sign(tmp_path):
    path = tmp_path / "settling.txt"
    settling_file(path, 0.2, 0.25, -0.1)
    assert blocks.settling(str(path), 1.2)["b2"] == pytest.approx(-0.1, rel=1e-3)


def test_missing_or_garbled_settling_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.settling(str(tmp_path / "none.txt"), 1.2)
    path = tmp_path / "settling.txt"
    path.write_text("0 1 0 1\n")
    with pytest.raises(waveform.WaveformError):
        blocks.settling(str(path), 1.2)


def test_parameter_file_refuses_non_finite_values(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.write_parameters(str(tmp_path / "model.params"), {"a1": float("nan")})
    blocks.write_parameters(str(tmp_path / "model.params"), {"a1": 0.2, "error1": [0.0, 1e-4]})
    assert (tmp_path / "model.params").read_text() == "a1 0 0.2\nerror1 0 0\nerror1 1 0.0001\n"


def test_inline_resolves_includes_against_the_includer(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.inc").write_text("r1 a b 1k\n")
    (tmp_path / "outer.inc").write_text(".include sub/inner.inc\nc1 a 0 1p\n")
    (tmp_path / "deck.sp").write_text("title\n.include outer.inc\n.end\n")
    text = blocks.deck_text(str(tmp_path / "deck.sp"), "HEADER", "CELLS")
    assert text.splitlines() == ["title", ".include HEADER", ".include CELLS", "r1 a b 1k", "c1 a 0 1p", ".end"]


def transfer_log(levels, g1=0.199, c2=3e-4, c3=-2e-3, offset=6e-6):
    lines = []
    for x in levels:
        step = offset + g1 * (x + c2 * x ** 2 + c3 * x ** 3)
        lines.append(f"transfer_point = {x:g} {(step - blocks.IDEAL_A1 * x) * 1e6:.6g}")
    return "\n".join(lines) + "\n"


LEVELS = [0.0] + [k / 10 for k in range(-5, 6)]


def test_transfer_fit_recovers_known_coefficients():
    found = blocks.fit_transfer(blocks.transfer_points(transfer_log(LEVELS)))
    assert found["gain_error"] == pytest.approx(-0.005, abs=1e-6)
    assert found["c2"] == pytest.approx(3e-4, rel=0.01)
    assert found["c3"] == pytest.approx(-2e-3, rel=0.01)
    assert found["residual_uv"] < 0.01
    assert blocks.harmonic_dbc(found["c3"], 3) == pytest.approx(20 * math.log10(2e-3 * 0.25 ** 2 / 4), abs=0.1)


def scattered_log(levels, c2, c3, scatter_uv=2.0):
    """A transfer log whose points carry a fixed, sign-alternating scatter."""
    lines = []
    for k, x in enumerate(levels):
        step = 0.2 * (x + c2 * x ** 2 + c3 * x ** 3) + (-1) ** k * scatter_uv * 1e-6 * (1 + k % 3) / 2
        lines.append(f"transfer_point = {x:g} {(step - blocks.IDEAL_A1 * x) * 1e6:.6g}")
    return "\n".join(lines) + "\n"


def test_resolved_coefficient_gives_its_harmonic():
    found = blocks.fit_transfer(blocks.transfer_points(scattered_log(LEVELS, 0.0, -2e-3)))
    assert abs(found["c3"]) > blocks.RESOLVED_SE * found["c3_se"]
    hd3, resolved = blocks.harmonic_figure(found["c3"], found["c3_se"], 3)
    assert resolved and hd3 == pytest.approx(blocks.harmonic_dbc(found["c3"], 3))


def test_unresolved_coefficient_gives_a_bound():
    found = blocks.fit_transfer(blocks.transfer_points(scattered_log(LEVELS, 0.0, 0.0)))
    assert found["c2_se"] > 0 and found["c3_se"] > 0
    hd2, resolved = blocks.harmonic_figure(found["c2"], found["c2_se"], 2)
    assert not resolved
    assert hd2 == pytest.approx(blocks.harmonic_dbc(abs(found["c2"]) + blocks.RESOLVED_SE * found["c2_se"], 2))
    assert hd2 > blocks.harmonic_dbc(found["c2"], 2)


def test_transfer_fit_refuses_too_few_levels():
    with pytest.raises(blocks.BlockError):
        blocks.fit_transfer(blocks.transfer_points(transfer_log([0.0, -0.5, -0.25, 0.25, 0.5])))


def test_transfer_fit_refuses_a_sweep_without_zero_or_reach():
    with pytest.raises(blocks.BlockError):
        blocks.fit_transfer(blocks.transfer_points(transfer_log([x for x in LEVELS if x != 0.0])))
    with pytest.raises(blocks.BlockError):
        blocks.fit_transfer(blocks.transfer_points(transfer_log([k / 50 for k in range(-5, 6)])))


def test_transfer_fit_refuses_an_ill_conditioned_sweep():
    # two tight clusters leave the cubic nearly undetermined
    levels = [0.0] + [-0.25 - k * 1e-4 for k in range(4)] + [0.5 - k * 1e-4 for k in range(4)]
    with pytest.raises(blocks.BlockError):
        blocks.fit_transfer(blocks.transfer_points(transfer_log(levels)))


def test_garbled_transfer_point_fails():
    with pytest.raises(blocks.BlockError):
        blocks.transfer_points("transfer_point = 0.1 x\n")
