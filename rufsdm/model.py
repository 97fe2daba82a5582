"""Real-number model of the modulator, with parameters from block runs at the corner."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys

from rufsdm import blocks, spectrum, window

SOURCES = ["model/rufsdm_model.sv", "model/rufsdm_tb.sv"]
RECORD = 1 << 18
SWEEP_RECORD = 1 << 17
TONE_HZ = 250.0
FULL_SCALE_V = 0.5
LEVEL_DBFS = -6.0
SMALL_DBFS = -60.0
SWEEP_DBFS = [-100, -80, -60, -40, -20, -10, -6, -5, -4, -3.5, -3, -2.5, -2, -1.5, -1, -0.5, 0]
AGREEMENT_DC_V = 0.2
SEED = 7
# the SNDR curve is kept while it stays within 3 dB of its best so far
MSA_DROP_DB = 3.0
TIMEOUT_S = 900


class ModelError(RuntimeError):
    pass


def amplitude(level_dbfs):
    return FULL_SCALE_V * 10 ** (level_dbfs / 20)


def compile_model(root, folder):
    image = os.path.abspath(os.path.join(folder, "model.vvp"))
    sources = [os.path.join(root, path) for path in SOURCES]
    log_path = os.path.join(folder, "model_build.log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-s", "rufsdm_tb", "-o", image, *sources],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed (exit {result.returncode}), see {log_path}")
    return image


def simulate(image, folder, name, parameters, cycles, tone_bin=0, peak_v=0.0, dc_v=0.0, seed=SEED, state=None):
    """One model run; the bitstream goes to NAME.bits and the run's peaks are returned.

    A state (v1, v2, y) starts the loop from those values instead of zero, and the run then also
    writes NAME.trace, one line an update: the decision used, v1 at the end of phase 2, v1 held,
    v2 at the end of phase 2, v2 held and the new decision.
    """
    # the run starts in folder, so every path it is given is absolute
    bits = os.path.abspath(os.path.join(folder, f"{name}.bits"))
    command = ["vvp", "-n", os.path.abspath(image), f"+params={os.path.abspath(parameters)}",
               f"+bits={bits}", f"+cycles={cycles}",
               f"+tone_bin={tone_bin}", f"+amplitude={peak_v:.9g}", f"+dc={dc_v:.9g}", f"+seed={seed}"]
    if state is not None:
        v1, v2, y = state
        command += [f"+v1_start={v1:.12g}", f"+v2_start={v2:.12g}", f"+y_start={y}",
                    f"+trace={os.path.abspath(os.path.join(folder, name + '.trace'))}"]
    log_path = os.path.join(folder, f"{name}.log")
    try:
        with open(log_path, "w") as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} ran past {TIMEOUT_S} s") from None
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or "model run complete" not in log or re.search(r"ERROR|error:", log):
        raise ModelError(f"model run {name} failed (exit {result.returncode}), see {log_path}")
    figures = {}
    for key in ("v1_peak", "v2_peak", "v1_swing", "v2_swing", "clip1", "clip2", "clips"):
        found = re.findall(rf"^{key} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"model run {name} printed {key} {len(found)} times")
        figures[key] = float(found[0])
    return bits, figures


def read_trace(path, cycles):
    """The updates of a run started from a state, as (y used, v1 end, v1 held, v2 end, v2 held, y new)."""
    updates = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 6:
                    raise ValueError(f"{len(fields)} fields")
                used, new = int(fields[0]), int(fields[5])
                values = [float(field) for field in fields[1:5]]
            except ValueError as error:
                raise ModelError(f"{path}:{number}: unreadable update ({error})") from None
            if used not in (1, -1) or new not in (1, -1):
                raise ModelError(f"{path}:{number}: a decision is not +1 or -1")
            updates.append((used, *values, new))
    if len(updates) != cycles:
        raise ModelError(f"{path}: {len(updates)} updates, not {cycles}")
    return updates


def from_state(image, folder, name, parameters, state, cycles, dc_v):
    """Updates of a run that starts from the state (v1, v2, y) with a DC input."""
    simulate(image, folder, name, parameters, cycles, dc_v=dc_v, state=state)
    return read_trace(os.path.join(folder, f"{name}.trace"), cycles)


def tone(image, folder, parameters, level_dbfs, name, record=RECORD, seed=SEED):
    tone_bin = spectrum.coherent_bin(TONE_HZ, record)
    bits, figures = simulate(image, folder, name, parameters, record, tone_bin, amplitude(level_dbfs), seed=seed)
    return spectrum.read_bitstream(bits, record), tone_bin, figures


def figures(root, folder, parameters):
    """SNDR and SFDR at -6 dBFS and dynamic range, from model runs with the given parameters."""
    image = compile_model(root, folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        large = pool.submit(tone, image, folder, parameters, LEVEL_DBFS, "tone")
        small = pool.submit(tone, image, folder, parameters, SMALL_DBFS, "small")
        samples, tone_bin, peaks = large.result()
        small_samples, small_bin, _ = small.result()
    main = spectrum.analyse(samples, tone_bin)
    return {"sndr_db": main.sndr_db, "sfdr_db": main.sfdr_db, "level_dbfs": main.level_dbfs,
            "dr_db": spectrum.dynamic_range(small_samples, small_bin, SMALL_DBFS), "v1_peak": peaks["v1_peak"],
            "v2_peak": peaks["v2_peak"], "v1_swing": peaks["v1_swing"], "v2_swing": peaks["v2_swing"],
            "headroom1_v": peaks["clip1"] - peaks["v1_swing"], "headroom2_v": peaks["clip2"] - peaks["v2_swing"],
            "clips": peaks["clips"], "dc_bins_left_out": spectrum.DC_BINS,
            "counted_from_hz": spectrum.DC_BINS * spectrum.CLOCK_HZ / RECORD}


def mean_at_dc(root, folder, parameters, level=AGREEMENT_DC_V, image=None):
    """Bitstream mean at a DC input over the window of the agreement rows."""
    image = image or compile_model(root, folder)
    cycles = window.LAST_CYCLE
    bits, _ = simulate(image, folder, f"agreement_{level:+.3g}", parameters, cycles, dc_v=level)
    return window.mean(window.model([int(value) for value in spectrum.read_bitstream(bits, cycles)]))


def sweep(root, folder, parameters):
    """SNDR, swings with the kick and clips against input level, for the datasheet's curves."""
    image = compile_model(root, folder)
    rows = []
    for level in SWEEP_DBFS:
        samples, tone_bin, peaks = tone(image, folder, parameters, level, "sweep", SWEEP_RECORD)
        rows.append({"level_dbfs": level, "sndr_db": spectrum.analyse(samples, tone_bin).sndr_db,
                     "v1_swing": peaks["v1_swing"], "v2_swing": peaks["v2_swing"],
                     "clip1": peaks["clip1"], "clip2": peaks["clip2"], "clips": int(peaks["clips"])})
    samples, tone_bin, _ = tone(image, folder, parameters, LEVEL_DBFS, "tone")
    return rows, samples, tone_bin


def stable(row, best_sndr_db):
    """A level is stable when no output clips, both swings stay inside their clipping levels with the
    kick, and the SNDR lies within MSA_DROP_DB of the best SNDR of the levels below it."""
    return (row["clips"] == 0 and row["v1_swing"] <= row["clip1"] and row["v2_swing"] <= row["clip2"]
            and row["sndr_db"] >= best_sndr_db - MSA_DROP_DB)


def maximum_stable(rows):
    """The highest level up to which every level of the sweep is stable, or None if the first is not."""
    found, best = None, -math.inf
    for row in sorted(rows, key=lambda row: row["level_dbfs"]):
        if not stable(row, best):
            break
        found, best = row["level_dbfs"], max(best, row["sndr_db"])
    return found


def bench():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = blocks.signoff_environment()
        path, summary = blocks.parameter_file(root, folder, header, netlist, vdd, with_transfer=True)
        results = figures(root, folder, path)
    except (KeyError, OSError, ValueError, blocks.BlockError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in {**summary, **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


def make_sweep(params, out):
    root = os.getcwd()
    try:
        os.makedirs(out, exist_ok=True)
        rows, samples, tone_bin = sweep(root, out, os.path.abspath(params))
    except (OSError, ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(out, "sweep.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['level_dbfs']:6.1f} dBFS  SNDR {row['sndr_db']:6.2f} dB  v1 {row['v1_swing']:.3f} V"
              f"  v2 {row['v2_swing']:.3f} V  clips {row['clips']}")
    msa = maximum_stable(rows)
    if msa is None:
        print("model: no level of the sweep is stable", file=sys.stderr)
        return 1
    with open(os.path.join(out, "msa.txt"), "w") as handle:
        handle.write(f"msa_dbfs = {msa:g}\n")
    print(f"msa_dbfs = {msa:g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs and model figures at the signoff corner")
    level = commands.add_parser("sweep", help="SNDR against input level from a parameter file")
    level.add_argument("--params", required=True)
    level.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "bench":
        return bench()
    return make_sweep(args.params, args.out)


if __name__ == "__main__":
    sys.exit(main())
