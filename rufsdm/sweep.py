"""SNDR against input level, the overload level and the stability limit of the model."""

import argparse
import csv
import itertools
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from rufsdm import model, spectrum

RECORD = 1 << 17
SWEEP_DBFS = [-100, -80, -60, -40, -20, -10, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1, -0.5, 0]
# the overload level is the highest level up to which SNDR stays within this of its best at the levels below
OVERLOAD_DROP_DB = 3.0
STABILITY_DBFS = [-6 + 0.5 * k for k in range(13)]
STABILITY_SEEDS = (7, 11, 13)
STABILITY_TONES_HZ = (50.0, 250.0, 900.0)
WORKERS = 3
RESULTS = "levels.txt"
# what an earlier sweep wrote into the same folder and this one replaces or no longer writes
STALE = (RESULTS, "sweep.csv", "stability.csv")


def run_name(level_dbfs, seed, tone_hz):
    """The file stem of one run, distinct for each level, seed and tone."""
    return f"{level_dbfs:+.1f}dbfs_seed{seed}_{tone_hz:g}hz"


def run_tone(image, folder, parameters, level_dbfs, tone_hz, seed, record=RECORD):
    """One coherent tone through the model: SNDR, swings with the kick, clipping levels and clips."""
    tone_bin = spectrum.coherent_bin(tone_hz, record)
    bits, peaks = model.simulate(image, folder, run_name(level_dbfs, seed, tone_hz), parameters, record,
                                 tone_bin=tone_bin, peak_v=model.amplitude(level_dbfs), seed=seed)
    samples = spectrum.read_bitstream(bits, record)
    return {"level_dbfs": level_dbfs, "seed": seed, "tone_hz": tone_hz, "tone_bin": tone_bin,
            "sndr_db": spectrum.analyse(samples, tone_bin).sndr_db,
            "v1_swing": peaks["v1_swing"], "v2_swing": peaks["v2_swing"],
            "clip1": peaks["clip1"], "clip2": peaks["clip2"], "clips": int(peaks["clips"])}


def level_sweep(pool, image, folder, parameters, levels=SWEEP_DBFS, record=RECORD):
    """SNDR and swings against input level at the bench's tone and seed, for the datasheet's curve."""
    jobs = [pool.submit(run_tone, image, folder, parameters, level, model.TONE_HZ, model.SEED, record)
            for level in levels]
    return [job.result() for job in jobs]


def overload(rows):
    """The highest level up to which SNDR stays within OVERLOAD_DROP_DB of its best at the levels below."""
    if not rows:
        raise model.ModelError("the level sweep holds no rows")
    found, best = None, -math.inf
    for row in sorted(rows, key=lambda row: row["level_dbfs"]):
        if row["sndr_db"] < best - OVERLOAD_DROP_DB:
            break
        found, best = row["level_dbfs"], max(best, row["sndr_db"])
    return found


def bounded(row):
    """No clip in the run, and both integrators' swings with the kick within their clipping levels."""
    return row["clips"] == 0 and row["v1_swing"] <= row["clip1"] and row["v2_swing"] <= row["clip2"]


def stability_limit(rows, levels=STABILITY_DBFS, seeds=STABILITY_SEEDS, tones_hz=STABILITY_TONES_HZ):
    """The highest level of the grid up to which every run is bounded, or None if a run at the lowest
    is not. Each level up to the first with an unbounded run must hold one run of every seed and tone."""
    by_level = {}
    for row in rows:
        by_level.setdefault(row["level_dbfs"], []).append(row)
    outside = sorted(set(by_level) - set(levels))
    if outside:
        raise model.ModelError(f"stability runs at {', '.join(f'{level:g}' for level in outside)} dBFS, "
                               f"off the grid")
    expected = sorted(itertools.product(seeds, tones_hz))
    found = None
    for level in sorted(levels):
        runs = by_level.get(level, [])
        if sorted((row["seed"], row["tone_hz"]) for row in runs) != expected:
            raise model.ModelError(f"{len(runs)} stability runs at {level:g} dBFS, expected one of each of "
                                   f"{len(expected)} seeds and tones")
        if not all(bounded(row) for row in runs):
            break
        found = level
    return found


def stability_climb(pool, image, folder, parameters, levels=STABILITY_DBFS, seeds=STABILITY_SEEDS,
                    tones_hz=STABILITY_TONES_HZ, record=RECORD):
    """Runs of every seed and tone, level by level up the grid, until a level holds an unbounded run."""
    rows = []
    for level in sorted(levels):
        jobs = [pool.submit(run_tone, image, folder, parameters, level, tone_hz, seed, record)
                for seed in seeds for tone_hz in tones_hz]
        found = [job.result() for job in jobs]
        rows += found
        if not all(bounded(row) for row in found):
            break
    return rows


def worst_by_level(rows):
    """Per level: runs, bounded runs, the largest swing of each integrator, the lowest clipping level,
    the clips summed over the runs, and the lowest and highest SNDR."""
    summary = {}
    for row in rows:
        entry = summary.setdefault(row["level_dbfs"], {"runs": 0, "bounded": 0, "v1_swing": -math.inf,
                                                       "clip1": math.inf, "v2_swing": -math.inf,
                                                       "clip2": math.inf, "clips": 0, "sndr_low_db": math.inf,
                                                       "sndr_high_db": -math.inf})
        entry["runs"] += 1
        entry["bounded"] += bounded(row)
        entry["v1_swing"] = max(entry["v1_swing"], row["v1_swing"])
        entry["v2_swing"] = max(entry["v2_swing"], row["v2_swing"])
        entry["clip1"] = min(entry["clip1"], row["clip1"])
        entry["clip2"] = min(entry["clip2"], row["clip2"])
        entry["clips"] += row["clips"]
        entry["sndr_low_db"] = min(entry["sndr_low_db"], row["sndr_db"])
        entry["sndr_high_db"] = max(entry["sndr_high_db"], row["sndr_db"])
    return dict(sorted(summary.items()))


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def report(out, sweep_rows, stability_rows):
    """Print both tables, write them as CSV, and write the overload level and stability limit."""
    write_rows(os.path.join(out, "sweep.csv"), sweep_rows)
    write_rows(os.path.join(out, "stability.csv"), stability_rows)
    for row in sweep_rows:
        print(f"{row['level_dbfs']:6.1f} dBFS  SNDR {row['sndr_db']:6.2f} dB  v1 {row['v1_swing']:.3f} V"
              f"  v2 {row['v2_swing']:.3f} V  clips {row['clips']}")
    bins = sorted({(row["tone_hz"], row["tone_bin"]) for row in stability_rows})
    print(f"stability: seeds {', '.join(str(seed) for seed in STABILITY_SEEDS)}, tones "
          + ", ".join(f"{hz:g} Hz (bin {tone_bin}, {tone_bin * spectrum.CLOCK_HZ / RECORD:.1f} Hz)"
                      for hz, tone_bin in bins) + ", largest swings over the runs of each level:")
    for level, entry in worst_by_level(stability_rows).items():
        print(f"{level:6.1f} dBFS  bounded {entry['bounded']}/{entry['runs']}"
              f"  v1 {entry['v1_swing']:.3f} of {entry['clip1']:.3f} V"
              f"  v2 {entry['v2_swing']:.3f} of {entry['clip2']:.3f} V  clips {entry['clips']}"
              f"  SNDR {entry['sndr_low_db']:.2f} to {entry['sndr_high_db']:.2f} dB")

    overload_dbfs = overload(sweep_rows)
    limit_dbfs = stability_limit(stability_rows)
    if limit_dbfs is None:
        raise model.ModelError(f"a run at {min(STABILITY_DBFS):g} dBFS, the bottom of the stability grid, is unbounded")
    with open(os.path.join(out, RESULTS), "w") as handle:
        handle.write(f"overload_dbfs = {overload_dbfs:g}\nstability_limit_dbfs = {limit_dbfs:g}\n")
    print(f"overload_dbfs = {overload_dbfs:g}")
    print(f"stability_limit_dbfs = {limit_dbfs:g}")
    if limit_dbfs == max(STABILITY_DBFS):
        print("every level of the stability grid is bounded")
    return overload_dbfs, limit_dbfs


def make_sweep(params, out):
    root = os.getcwd()
    parameters = os.path.abspath(params)
    start = time.monotonic()
    try:
        if not os.path.isfile(parameters):
            raise model.ModelError(f"{params}: no such parameter file")
        os.makedirs(out, exist_ok=True)
        for name in STALE:
            if os.path.exists(os.path.join(out, name)):
                os.remove(os.path.join(out, name))
        folders = [os.path.join(out, name) for name in ("sweep", "stability")]
        for folder in folders:
            os.makedirs(folder, exist_ok=True)
        image = model.compile_model(root, out)

        # the first failed run ends the sweep; runs not yet started are dropped
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        try:
            # the datasheet's spectrum, over the bench's record
            tone = pool.submit(model.tone, image, out, parameters, model.LEVEL_DBFS, "tone")
            sweep_rows = level_sweep(pool, image, folders[0], parameters)
            stability_rows = stability_climb(pool, image, folders[1], parameters)
            tone.result()
        finally:
            pool.shutdown(cancel_futures=True)

        report(out, sweep_rows, stability_rows)
    except (OSError, ValueError, model.ModelError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"sweep took {time.monotonic() - start:.0f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file of one corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    return make_sweep(args.params, args.out)


if __name__ == "__main__":
    sys.exit(main())
