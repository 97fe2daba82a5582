import hashlib
import os

import pytest

from rufsdm import model, noise, spectrum, states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# parameter file and amplifier density of the model bench at tt, CI run of ac00f0c
TT = os.path.join(ROOT, "tests", "data", "tt")
TT_PARAMETERS = os.path.join(TT, "model.params")
# digests of the model's output before the chopped mode existed, on the tt parameters
TONE_DIGEST = "bc831f9d6d02979dec429358661e8111112004577bbbb85ef9859c809d9aa091"
STATE_DIGEST = "57e3f4c4fbc7f15741c9565f041cbff5095dc1fbf0bce7ca3d10135a26694454"
RIPPLE_V = 1.0e-3


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(ROOT, str(tmp_path_factory.mktemp("chop")))


def parameter_file(folder, name, values, base=None):
    path = folder / f"{name}.params"
    text = open(base).read() if base else ""
    path.write_text(text + "".join(f"{key} 0 {value!r}\n" for key, value in values.items()))
    return str(path)


def digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def bits_mean(path, cycles):
    return sum(spectrum.read_bitstream(path, cycles)) / cycles


@pytest.mark.parametrize("extra", [{}, {"chop": 0, "chop_ripple": 1.16e-3, "chop_offset": 60e-6}])
def test_unchopped_model_is_bit_for_bit_as_before(image, tmp_path, extra):
    path = parameter_file(tmp_path, "unchopped", extra, TT_PARAMETERS)
    record = 1 << 14
    tone_bin = spectrum.coherent_bin(model.TONE_HZ, record)
    bits, _ = model.simulate(image, str(tmp_path), "tone", path, record, tone_bin, model.amplitude(-6.0),
                             seed=model.SEED)
    assert digest(bits) == TONE_DIGEST
    model.simulate(image, str(tmp_path), "state", path, 2000, dc_v=0.2, state=(0.05, -0.02, 1))
    assert digest(tmp_path / "state.trace") == STATE_DIGEST


def trace(image, folder, name, values, state, cycles=40, dc_v=0.01):
    path = parameter_file(folder, name, values)
    return model.from_state(image, str(folder), name, path, state, cycles, dc_v)


@pytest.mark.parametrize("chop_next", [1, -1])
def test_ripple_alternates_v1_at_half_the_clock(image, tmp_path, chop_next):
    # no second-integrator coefficients, so the decision holds and both runs use the same ones
    loop = {"r1": 0.0, "a2": 0.0, "b2": 0.0}
    plain = trace(image, tmp_path, "plain", loop, (0.05, 0.01, 1))
    chopped = trace(image, tmp_path, "chopped", {**loop, "chop": 1, "chop_ripple": RIPPLE_V},
                    (0.05, 0.01, 1, chop_next))
    assert [row[0] for row in chopped] == [row[0] for row in plain]

    # the start state lies on the side of the position before chop_next
    held = [c[2] - p[2] for c, p in zip(chopped, plain)]
    ends = [c[1] - p[1] for c, p in zip(chopped, plain)]
    for n, (shift_held, shift_end) in enumerate(zip(held, ends)):
        position = chop_next * (-1) ** n
        assert shift_held == pytest.approx(RIPPLE_V * (position + chop_next), abs=1e-12)
        previous = 0.0 if n == 0 else held[n - 1]
        assert shift_end == pytest.approx(previous, abs=1e-12)
    steps = [b - a for a, b in zip(held, held[1:])]
    assert steps == pytest.approx([2 * RIPPLE_V * chop_next * (-1) ** (n + 1) for n in range(len(steps))],
                                  abs=1e-12)


def test_swap_moves_the_gate_charge_of_the_amplifier_input(image, tmp_path):
    # a linear amplifier of gain 1000 and no loop: each swap takes 2 parasitic1 v1 / 1000 off v1
    gain, parasitic = 1000.0, 0.25
    loop = {"a1": 0.0, "r1": 0.0, "a2": 0.0, "b2": 0.0, "parasitic1": parasitic, "chop": 1}
    path = tmp_path / "leak.params"
    lines = [f"{key} 0 {value!r}\n" for key, value in loop.items()]
    lines += [f"error1 {k} {(-0.8 + 0.05 * k) / gain!r}\n" for k in range(33)]
    path.write_text("".join(lines))
    updates = model.from_state(image, str(tmp_path), "leak", str(path), (0.2, 0.0, 1, 1), 3, 0.0)
    held = [row[2] for row in updates]
    for before, after in zip(held, held[1:]):
        assert after == pytest.approx(before * (1 - 2 * parasitic / gain), rel=1e-9)


def test_chopped_start_needs_the_chopper_position(image, tmp_path):
    with pytest.raises(model.ModelError):
        trace(image, tmp_path, "unknown", {"chop": 1, "chop_ripple": RIPPLE_V}, (0.0, 0.0, 1))
    with pytest.raises(model.ModelError):
        trace(image, tmp_path, "wrong", {"chop": 1}, (0.0, 0.0, 1, 0))


def test_chop_other_than_0_or_1_fails(image, tmp_path):
    path = parameter_file(tmp_path, "two", {"chop": 2})
    with pytest.raises(model.ModelError):
        model.simulate(image, str(tmp_path), "two", path, 64)


def test_residual_offset_moves_the_mean_and_the_ripple_does_not(image, tmp_path):
    cycles, level, residual = 1 << 14, 0.1, 2e-3
    means = {}
    for name, values in {"plain": {}, "ripple": {"chop": 1, "chop_ripple": model.CHOP_RIPPLE_V},
                         "residual": {"chop": 1, "chop_ripple": model.CHOP_RIPPLE_V, "chop_offset": residual}}.items():
        bits, _ = model.simulate(image, str(tmp_path), name, parameter_file(tmp_path, name, values), cycles,
                                 dc_v=level)
        means[name] = bits_mean(bits, cycles)
    assert means["plain"] == pytest.approx(level / 0.5, abs=2e-4)
    assert means["ripple"] == pytest.approx(means["plain"], abs=2e-4)
    assert means["residual"] - means["ripple"] == pytest.approx(residual / 0.5, abs=2e-4)


def test_chopped_mean_at_dc(image, tmp_path):
    path = parameter_file(tmp_path, "ideal", {})
    plain = model.mean_at_dc(ROOT, str(tmp_path), model.chopped_parameters(
        path, str(tmp_path / "plain.params"), model.CHOP_RIPPLE_V, 0.0), image=image, prefix="plain")
    shifted = model.mean_at_dc(ROOT, str(tmp_path), model.chopped_parameters(
        path, str(tmp_path / "shifted.params"), model.CHOP_RIPPLE_V, 0.05), image=image, prefix="shifted")
    assert plain == pytest.approx(0.4, abs=0.012)
    assert shifted == pytest.approx(0.5, abs=0.012)


def test_chopped_parameters_replace_their_own_lines(tmp_path):
    base = parameter_file(tmp_path, "base", {"a1": 0.2, "chop": 0, "flicker": 7e-6})
    path = model.chopped_parameters(base, str(tmp_path / "chopped.params"), 1e-3, 5e-5, flicker=2e-7)
    lines = [line.split() for line in open(path)]
    assert [line[0] for line in lines] == ["a1", "chop", "chop_ripple", "chop_offset", "flicker"]
    assert [float(line[2]) for line in lines] == [0.2, 1.0, 1e-3, 5e-5, 2e-7]


def test_chopped_sndr_at_tt(image, tmp_path):
    flicker = noise.chopped_flicker(*noise.read_spectrum(os.path.join(TT, "noise_amplifier.txt")))
    assert flicker < 1e-6
    path = model.chopped_parameters(TT_PARAMETERS, str(tmp_path / "chop.params"), flicker=flicker)
    record = 1 << 16
    tone_bin = spectrum.coherent_bin(model.TONE_HZ, record)
    bits, peaks = model.simulate(image, str(tmp_path), "chop", path, record, tone_bin, model.amplitude(-6.0),
                                 seed=model.SEED)
    assert spectrum.analyse(spectrum.read_bitstream(bits, record), tone_bin).sndr_db >= 78.0
    assert peaks["clips"] == 0


def test_chopped_run_is_followed_state_by_state(image, tmp_path):
    # a chopped reference that the model makes itself, its positions from the first swap's
    values = {"chop": 1, "chop_ripple": model.CHOP_RIPPLE_V}
    path = parameter_file(tmp_path, "chopped", values)
    cycles, level, chop_next = 600, 0.2137, 1
    updates = model.from_state(image, str(tmp_path), "reference", path, (0.0, 0.0, -1, chop_next), cycles, level)
    reference = states.from_updates(updates)
    reference.chop = [-chop_next * (-1) ** n for n in range(cycles)]
    runner = states.model_runner(image, str(tmp_path), path, level)
    found = states.compare(reference, runner, states.read_parameters(path))
    assert found["differing"] == 0 and found["v1_uv"] < 1e-3

    # positions a cycle out of step swap v1 the wrong way, four times the ripple off
    reference.chop = [-position for position in reference.chop]
    found = states.compare(reference, runner, states.read_parameters(path))
    assert found["v1_uv"] == pytest.approx(4e6 * model.CHOP_RIPPLE_V, rel=0.01)


def test_figures_command_fails_without_the_density(tmp_path, capsys):
    assert model.main(["figures", "--params", TT_PARAMETERS, "--amplifier", str(tmp_path / "none.txt"),
                       "--out", str(tmp_path)]) == 1
    assert "model:" in capsys.readouterr().err
