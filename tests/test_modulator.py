import os

import pytest

from rufsdm import modulator, states, waveform, window

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PERIOD = modulator.PERIOD_S
VDD = 1.2


def windowed(bits):
    return window.mean(window.transistor(bits))


def square(levels, phase2_only=False, points=40):
    """A bitstream waveform holding each level for one cycle."""
    time_s, bs = [], []
    for n, level in enumerate(levels):
        for k in range(points):
            t = (n + k / points) * PERIOD
            in_phase2 = k >= points // 2
            high = level > 0 and (in_phase2 or not phase2_only)
            time_s.append(t)
            bs.append(VDD if high else 0.0)
    time_s.append(len(levels) * PERIOD)
    bs.append(bs[-1])
    return time_s, bs


def test_mean_of_a_known_pattern():
    pattern = [1, 1, 1, 1, 1, 1, 1, -1, -1, -1] * 20
    time_s, bs = square(pattern)
    bits = modulator.bitstream(time_s, bs, VDD)
    assert bits == pattern
    assert windowed(bits) == pytest.approx(0.4)


def test_first_cycles_are_discarded():
    pattern = [-1] * 20 + [1] * 180
    time_s, bs = square(pattern)
    assert windowed(modulator.bitstream(time_s, bs, VDD)) == pytest.approx(1.0)


def test_inverted_bitstream_gives_the_opposite_sign():
    pattern = [1, 1, 1, 1, 1, 1, 1, -1, -1, -1] * 20
    time_s, bs = square([-level for level in pattern])
    assert windowed(modulator.bitstream(time_s, bs, VDD)) == pytest.approx(-0.4)


def test_decision_is_read_in_phase_two():
    time_s, bs = square([1] * 200, phase2_only=True)
    assert windowed(modulator.bitstream(time_s, bs, VDD)) == pytest.approx(1.0)


def test_mid_level_bitstream_fails():
    time_s, bs = square([1] * 200)
    bs = [0.5 * VDD for _ in bs]
    with pytest.raises(modulator.RunError):
        modulator.bitstream(time_s, bs, VDD)


def test_short_waveform_fails():
    time_s, bs = square([1] * 100)
    with pytest.raises(waveform.WaveformError):
        modulator.bitstream(time_s, bs, VDD)


def test_common_mode_errors():
    values = {"bs": 0.0, "v1p": 0.70, "v1n": 0.52, "vg1p": 0.31, "vg1n": 0.30,
              "v2p": 0.60, "v2n": 0.56, "vg2p": 0.30, "vg2n": 0.30, "vcmi": 0.30, "vcmo": 0.60,
              "cha": 1.2}
    vectors = [[values[name]] * 2 for name in modulator.NODES]
    errors = modulator.common_mode_errors([0.0, 1.0], vectors, 0.5)
    assert errors["out1"] == pytest.approx(0.01)
    assert errors["in1"] == pytest.approx(0.005)
    assert errors["out2"] == pytest.approx(0.02)
    assert errors["in2"] == pytest.approx(0.0)


def test_worst_in_both_orders():
    assert modulator.worst({"out1": 0.001, "in2": 0.03}) == ("in2", 0.03)
    assert modulator.worst({"in2": 0.03, "out1": 0.001}) == ("in2", 0.03)
    assert modulator.worst({"out1": 0.03, "in2": 0.001}) == ("out1", 0.03)


def test_measure_is_read_once():
    log = "supply_avg          =  -1.5e-05 from=  7.8e-05 to=  7.8e-04\n"
    assert modulator.measured(log, "supply_avg") == pytest.approx(-1.5e-5)
    with pytest.raises(modulator.RunError):
        modulator.measured("", "supply_avg")
    with pytest.raises(modulator.RunError):
        modulator.measured(log + log, "supply_avg")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" 0.0 1.2 0.0\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_columns(path, 2)
    path.write_text(" 0.0 1.2 0.0 x\n 1.0 1.2 1.0 0.3\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_columns(path, 2)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modulator.main([]) == 1
    assert "modulator:" in capsys.readouterr().err


def test_deck_substitution():
    deck = modulator.build_deck(".include $SIGNOFF_HEADER\n.include $ROOT/x.sp\n.param level=$LEVEL\n",
                                "/h", "/n", "/r", -0.35)
    assert deck == ".include /h\n.include /r/x.sp\n.param level=-0.35\n"


def test_bench_deck_takes_every_substitution():
    with open(os.path.join(ROOT, "bench", "modulator.sp")) as handle:
        deck = modulator.build_deck(handle.read(), "/h", "/n", "/r", 0.2)
    assert "$" not in deck
    assert ".param level=0.2" in deck


def flat(bits, v1=0.0, v2=0.0):
    cycles = len(bits)
    return states.Trajectory(list(bits), [v1] * cycles, [v2] * cycles, [v1] * (cycles - 1), [v2] * (cycles - 1))


def test_differences_stop_at_the_first_differing_decision():
    first = flat([1, -1] * (modulator.CYCLES // 2))
    second = flat(first.decisions)
    second.decisions[30] = -second.decisions[30]
    second.v1_held[10] = 2e-6
    second.v1_end[100] = 1.0
    found = modulator.differences(first, second)
    assert found["decisions_differing"] == 1
    assert found["first_differing_cycle"] == 31
    assert found["v1_max_uv"] == pytest.approx(2.0)
    assert found["v2_max_uv"] == 0.0


def test_identical_runs_show_no_difference():
    first = flat([1, -1] * (modulator.CYCLES // 2), 0.1, 0.1)
    found = modulator.differences(first, flat(first.decisions, 0.1, 0.1))
    assert found["decisions_differing"] == 0 and found["first_differing_cycle"] == 0


def test_differing_first_decision_has_no_states_to_compare():
    first = flat([1, -1] * (modulator.CYCLES // 2))
    second = flat(first.decisions)
    second.decisions[0] = -1
    found = modulator.differences(first, second)
    assert found["first_differing_cycle"] == 1
    assert found["v1_max_uv"] != found["v1_max_uv"]


def test_trajectory_reads_phase_ends_and_held_values():
    cycles = 4
    time_s = [k * PERIOD / 8 for k in range(8 * cycles + 1)]
    bs = [VDD if (k // 8) % 2 == 0 else 0.0 for k in range(len(time_s))]
    ramp = [k * 1e-3 for k in range(len(time_s))]
    vectors = [bs] + [[0.0] * len(time_s) for _ in modulator.NODES[1:]]
    vectors[modulator.NODES.index("v1p")] = ramp
    vectors[modulator.NODES.index("v2n")] = ramp
    path = modulator.trajectory(time_s, vectors, VDD, cycles)
    assert path.decisions == [1, -1, 1, -1]
    assert path.v1_end == pytest.approx([8e-3, 16e-3, 24e-3, 32e-3])
    assert path.v1_held == pytest.approx([12e-3, 20e-3, 28e-3])
    assert path.v2_end == pytest.approx([-8e-3, -16e-3, -24e-3, -32e-3])


def test_chopped_trajectory_reads_the_chopper_position():
    cycles = 4
    time_s = [k * PERIOD / 8 for k in range(8 * cycles + 1)]
    vectors = [[VDD] * len(time_s)] + [[0.0] * len(time_s) for _ in modulator.NODES[1:]]
    vectors[modulator.NODES.index("cha")] = [0.0 if (k // 8) in (1, 2) else VDD for k in range(len(time_s))]
    assert modulator.trajectory(time_s, vectors, VDD, cycles).chop is None
    assert modulator.trajectory(time_s, vectors, VDD, cycles, chop=True).chop == [1, -1, -1, 1]
