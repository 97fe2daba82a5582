import itertools
import math
import os
import threading
import time
import types

import pytest

from rufsdm import model, spectrum, sweep

RUNS = list(itertools.product(sweep.STABILITY_SEEDS, sweep.STABILITY_TONES_HZ))


def row(level, sndr=70.0, v1=0.3, v2=0.3, clips=0, seed=model.SEED, tone_hz=model.TONE_HZ):
    return {"level_dbfs": level, "seed": seed, "tone_hz": tone_hz, "tone_bin": 127, "sndr_db": sndr,
            "v1_swing": v1, "v2_swing": v2, "clip1": 0.8, "clip2": 0.8, "clips": clips}


def level_rows(level, **faults):
    """The nine stability runs of one level; faults maps a run's index to row arguments."""
    return [row(level, seed=seed, tone_hz=tone_hz, **faults.get(f"run{index}", {}))
            for index, (seed, tone_hz) in enumerate(RUNS)]


def grid_rows(faulty=None, upto=None):
    """Stability runs at each level of the grid up to upto, with faulty a {level: {runN: arguments}}."""
    rows = []
    for level in sweep.STABILITY_DBFS:
        if upto is not None and level > upto:
            break
        rows += level_rows(level, **(faulty or {}).get(level, {}))
    return rows


def test_overload_level_stops_where_sndr_falls_3_db_below_its_best():
    rows = [row(-20, 60), row(-6, 74), row(-3, 77), row(-2, 74.5), row(-1, 73.9), row(0, 79)]
    assert sweep.overload(rows) == -2


def test_overload_level_reads_levels_in_order_and_looks_at_sndr_only():
    assert sweep.overload([row(-1, 60), row(-20, 60), row(-6, 74)]) == -6
    # clips and swings are the stability limit's business
    assert sweep.overload([row(-20, 60), row(-6, 74, clips=5, v2=0.9), row(-3, 75)]) == -3


def test_overload_level_of_no_rows_fails():
    with pytest.raises(model.ModelError):
        sweep.overload([])


def test_sweep_reaches_full_scale_and_holds_the_bench_level():
    assert max(sweep.SWEEP_DBFS) == 0
    assert model.LEVEL_DBFS in sweep.SWEEP_DBFS


def test_stability_grid_is_minus_6_to_0_dbfs_in_half_decibels():
    assert sweep.STABILITY_DBFS[0] == -6 and sweep.STABILITY_DBFS[-1] == 0
    assert all(b - a == 0.5 for a, b in zip(sweep.STABILITY_DBFS, sweep.STABILITY_DBFS[1:]))
    assert len(RUNS) == 9


def test_bounded_needs_no_clip_and_both_swings_within_their_clipping_levels():
    assert sweep.bounded(row(-3, v1=0.8, v2=0.8))
    assert not sweep.bounded(row(-3, clips=1))
    assert not sweep.bounded(row(-3, v1=0.81))
    assert not sweep.bounded(row(-3, v2=0.81))


def test_stability_limit_is_the_top_of_the_grid_when_every_run_is_bounded():
    assert sweep.stability_limit(grid_rows()) == 0


def test_stability_limit_stops_below_a_level_with_one_clipped_run():
    rows = grid_rows({-3.0: {"run4": {"clips": 2}}, -1.0: {"run0": {"clips": 1}}})
    assert sweep.stability_limit(rows) == -3.5


def test_stability_limit_stops_below_a_swing_past_its_clipping_level():
    rows = grid_rows({-5.5: {"run8": {"v2": 0.81}}})
    assert sweep.stability_limit(rows) == -6
    rows = grid_rows({-2.0: {"run2": {"v1": 0.85}}})
    assert sweep.stability_limit(rows) == -2.5


def test_stability_limit_takes_levels_in_any_order_and_none_above_the_first_unbounded():
    rows = grid_rows({-4.0: {"run1": {"clips": 3}}}, upto=-4.0)
    assert sweep.stability_limit(list(reversed(rows))) == -4.5


def test_stability_limit_is_none_when_the_lowest_level_is_unbounded():
    assert sweep.stability_limit(grid_rows({-6.0: {"run3": {"clips": 1}}}, upto=-6.0)) is None


def test_stability_limit_needs_every_seed_and_tone_at_each_level():
    rows = grid_rows()
    short = [r for r in rows if not (r["level_dbfs"] == -4.5 and r["seed"] == 13 and r["tone_hz"] == 900.0)]
    with pytest.raises(model.ModelError, match="8 stability runs at -4.5 dBFS"):
        sweep.stability_limit(short)
    doubled = short + [row(-4.5, seed=13, tone_hz=250.0)]
    with pytest.raises(model.ModelError):
        sweep.stability_limit(doubled)
    # a level left out below every unbounded one
    with pytest.raises(model.ModelError, match="0 stability runs at -5 dBFS"):
        sweep.stability_limit([r for r in rows if r["level_dbfs"] != -5])
    with pytest.raises(model.ModelError):
        sweep.stability_limit([])


def test_stability_limit_refuses_levels_off_the_grid():
    with pytest.raises(model.ModelError, match="off the grid"):
        sweep.stability_limit(grid_rows() + level_rows(-6.25))


def test_worst_by_level_takes_the_largest_swings_and_counts_the_bounded_runs():
    rows = (level_rows(-1.0, run0={"v1": 0.5, "sndr": 72.0}, run5={"v2": 0.82, "clips": 3, "sndr": 61.5})
            + level_rows(-6.0, run7={"v1": 0.4}))
    rows[3]["clip1"] = 0.79
    summary = sweep.worst_by_level(rows)
    assert list(summary) == [-6.0, -1.0]
    worst = summary[-1.0]
    assert (worst["runs"], worst["bounded"], worst["clips"]) == (9, 8, 3)
    assert (worst["v1_swing"], worst["v2_swing"]) == (0.5, 0.82)
    assert (worst["clip1"], worst["clip2"]) == (0.79, 0.8)
    assert (worst["sndr_low_db"], worst["sndr_high_db"]) == (61.5, 72.0)
    assert summary[-6.0]["bounded"] == 9 and summary[-6.0]["v1_swing"] == 0.4


def test_report_writes_both_levels(tmp_path, capsys):
    sweep_rows = [row(-20, 60), row(-3, 77), row(-2, 74.5), row(-1, 70)]
    stability_rows = grid_rows({-2.5: {"run6": {"clips": 1}}}, upto=-2.5)
    assert sweep.report(str(tmp_path), sweep_rows, stability_rows) == (-2, -3)
    assert (tmp_path / sweep.RESULTS).read_text() == "overload_dbfs = -2\nstability_limit_dbfs = -3\n"
    assert "-2.5 dBFS  bounded 8/9" in capsys.readouterr().out


def test_report_fails_when_the_bottom_of_the_grid_is_unbounded(tmp_path):
    with pytest.raises(model.ModelError, match="bottom of the stability grid"):
        sweep.report(str(tmp_path), [row(-20, 60)], grid_rows({-6.0: {"run0": {"v1": 0.9}}}, upto=-6.0))
    assert not (tmp_path / sweep.RESULTS).exists()


class FakeModel:
    """Stands in for the model runs: records each run's files and how many run at once."""

    def __init__(self, unbounded_from=-1.0, fail=None):
        self.unbounded_from, self.fail = unbounded_from, fail
        self.files, self.running, self.most = [], 0, 0
        self.lock = threading.Lock()

    def compile(self, root, folder):
        return os.path.join(folder, "model.vvp")

    def simulate(self, image, folder, name, parameters, cycles, tone_bin=0, peak_v=0.0, dc_v=0.0,
                 seed=model.SEED, state=None):
        with self.lock:
            self.files.append(os.path.join(folder, name))
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(0.002)
        with self.lock:
            self.running -= 1
        if name == self.fail:
            raise model.ModelError(f"model run {name} failed")
        level = 20 * math.log10(peak_v / model.FULL_SCALE_V) if peak_v else -200
        clips = int(level > self.unbounded_from - 1e-6 and seed == 11)
        return os.path.join(folder, f"{name}.bits"), {"v1_peak": 0.3, "v2_peak": 0.1, "v1_swing": 0.4,
                                                       "v2_swing": 0.2, "clip1": 0.8, "clip2": 0.8,
                                                       "clips": clips}

    def tone(self, image, folder, parameters, level_dbfs, name, record=model.RECORD, seed=model.SEED):
        self.simulate(image, folder, name, parameters, record, 127, model.amplitude(level_dbfs), seed=seed)
        return None, 127, {}


@pytest.fixture
def fake(monkeypatch):
    runs = FakeModel()
    monkeypatch.setattr(model, "compile_model", runs.compile)
    monkeypatch.setattr(model, "simulate", runs.simulate)
    monkeypatch.setattr(model, "tone", runs.tone)
    monkeypatch.setattr(spectrum, "read_bitstream", lambda path, length=None: path)
    monkeypatch.setattr(spectrum, "analyse", lambda samples, tone_bin: types.SimpleNamespace(sndr_db=70.0))
    return runs


def test_sweep_runs_write_distinct_files_through_three_workers(fake, tmp_path):
    params = tmp_path / "model.params"
    params.write_text("a1 0 0.2\n")
    out = tmp_path / "out"
    out.mkdir()
    (out / "stability.csv").write_text("left from an earlier sweep\n")
    assert sweep.main(["--params", str(params), "--out", str(out)]) == 0
    # the tone, the level sweep, and nine runs at each level from -6 dBFS to the first unbounded, -1 dBFS
    assert len(fake.files) == 1 + len(sweep.SWEEP_DBFS) + 9 * 11
    assert len(set(fake.files)) == len(fake.files)
    assert 1 < fake.most <= sweep.WORKERS
    assert (out / sweep.RESULTS).read_text() == "overload_dbfs = 0\nstability_limit_dbfs = -1.5\n"
    assert "earlier" not in (out / "stability.csv").read_text()


def test_a_failed_run_fails_the_sweep(fake, tmp_path, capsys):
    params = tmp_path / "model.params"
    params.write_text("a1 0 0.2\n")
    out = tmp_path / "out"
    out.mkdir()
    (out / sweep.RESULTS).write_text("overload_dbfs = -2\nstability_limit_dbfs = 0\n")
    fake.fail = sweep.run_name(-4.5, 13, 50.0)
    assert sweep.main(["--params", str(params), "--out", str(out)]) == 1
    assert f"model run {fake.fail} failed" in capsys.readouterr().err
    assert not (out / sweep.RESULTS).exists()


def test_a_missing_parameter_file_fails_the_sweep(tmp_path):
    assert sweep.main(["--params", str(tmp_path / "none.params"), "--out", str(tmp_path / "out")]) == 1


def test_run_names_differ_by_level_seed_and_tone():
    names = {sweep.run_name(level, seed, tone_hz) for level in sweep.SWEEP_DBFS + sweep.STABILITY_DBFS
             for seed, tone_hz in RUNS}
    assert len(names) == len(set(sweep.SWEEP_DBFS + sweep.STABILITY_DBFS)) * len(RUNS)
