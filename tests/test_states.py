import os
import tomllib

import pytest

from rufsdm import model, states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = 2000
# off the lattice that an input of 0.2 V puts the ideal loop's states on
LEVEL_V = 0.2137
START = (0.0, 0.0, -1)


def bars():
    with open(os.path.join(ROOT, "signoff", "rufsdm.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    found = {row["figure"].split(".")[1]: row["max"] for row in rows if row["name"].startswith("states_")}
    assert set(found) == {"states_v1_uv", "states_v2_mv", "states_flip_mv"}
    return {name.removeprefix("states_"): value for name, value in found.items()}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(ROOT, str(tmp_path_factory.mktemp("states")))


def parameter_file(folder, name, **values):
    path = folder / f"{name}.params"
    path.write_text("".join(f"{key} 0 {value}\n" for key, value in values.items()))
    return str(path)


@pytest.fixture(scope="module")
def reference(image, tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    path = parameter_file(folder, "reference")
    updates = model.from_state(image, str(folder), "reference", path, START, CYCLES, LEVEL_V)
    return states.from_updates(updates)


def against(image, folder, reference, **values):
    path = parameter_file(folder, "trial", **values)
    runner = states.model_runner(image, str(folder), path, LEVEL_V)
    return states.compare(reference, runner, states.read_parameters(path))


def within(found):
    limits = bars()
    return found["v1_uv"] <= limits["v1_uv"] and found["v2_mv"] <= limits["v2_mv"] and found["flip_mv"] <= limits["flip_mv"]


def test_unchanged_model_passes(image, tmp_path, reference):
    found = against(image, tmp_path, reference)
    assert within(found)
    assert found["differing"] == 0 and found["cycles"] == CYCLES - states.START_CYCLE
    assert found["v1_uv"] < 1e-3 and found["v2_mv"] < 1e-6


def test_second_integrator_gain_ten_percent_high_fails(image, tmp_path, reference):
    assert not within(against(image, tmp_path, reference, a2=0.275))


def test_second_integrator_gain_ten_percent_low_fails(image, tmp_path, reference):
    assert not within(against(image, tmp_path, reference, a2=0.225))


def test_comparator_offset_of_5_mv_fails(image, tmp_path, reference):
    found = against(image, tmp_path, reference, comparator_offset=0.005)
    assert found["differing"] > 0 and not within(found)


def test_model_uses_the_decision_it_took_one_update_before(reference):
    assert reference.decisions[0] == START[2]
    assert all(used == decided for used, decided in zip(reference.decisions[1:], decisions_taken(reference)))


def decisions_taken(reference):
    return [1 if v2 > 0 else -1 for v2 in reference.v2_held]


def test_bitstream_entry_k_is_the_decision_used_in_update_k_plus_2(image, tmp_path):
    path = parameter_file(tmp_path, "plain")
    bits, _ = model.simulate(image, str(tmp_path), "plain", path, 300, dc_v=LEVEL_V, state=START)
    updates = model.read_trace(str(tmp_path / "plain.trace"), 300)
    with open(bits) as handle:
        entries = [1 if line.strip() == "1" else -1 for line in handle]
    assert entries[:-1] == [update[0] for update in updates[1:]]


def test_loop_coefficients_of_the_model(reference):
    a2, b2 = states.loop_coefficients(reference)
    assert a2 == pytest.approx(0.25, rel=0.01)
    assert b2 == pytest.approx(0.1, rel=0.01)


def test_start_outside_the_run_fails(reference):
    with pytest.raises(states.StateError):
        states.compare(reference, lambda state, cycles: [], {}, start=CYCLES)
