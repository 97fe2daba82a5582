"""Transistor-level modulator runs at DC inputs: bitstream mean, power, end-of-run common modes and the
model against the transistors, in the mean and state by state."""

import argparse
import concurrent.futures
import os
import re
import shutil
import string
import subprocess
import sys
import time

from rufsdm import blocks, model, netlist, states, waveform, window

PERIOD_S = 3.90625e-6
CYCLES = window.LAST_CYCLE
NEGATIVE_LEVEL_V = -0.35
NEGATIVE_CORNERS = ("tt",)
CHOP_CORNERS = ("tt",)
# the chopped run's own time limit, so that the bench's limit still leaves the unchopped rows
CHOP_TIMEOUT_S = 3600
COMMON_MODE_LIMIT_V = 0.020
NODES = ["bs", "v1p", "v1n", "vg1p", "vg1n", "v2p", "v2n", "vg2p", "vg2n", "vcmi", "vcmo", "cha"]


class RunError(RuntimeError):
    pass


def build_deck(template, header, netlist, root, level, chop=False):
    return string.Template(template).substitute(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=root,
                                                LEVEL=f"{level:.6g}", CHOP=int(chop))


def bitstream(time_s, bs, vdd, cycles=CYCLES, period=PERIOD_S, name="bitstream"):
    """The level of a logic line in each cycle as +1 or -1, read in the middle of its phase 2: the
    decision for BS, the chopper position (+1 through) for CHA."""
    bits = []
    for n in range(cycles):
        level = waveform.value_at(time_s, bs, (n + 0.75) * period) / vdd
        if 0.2 < level < 0.8:
            raise RunError(f"cycle {n + 1}: {name} at {level:.2f} of the supply, not a logic level")
        bits.append(1 if level >= 0.8 else -1)
    return bits


def common_mode_errors(time_s, vectors, at):
    """End-of-run common-mode errors of both amplifiers, outputs to VCMO and inputs to VCMI."""
    node = {name: waveform.value_at(time_s, vector, at) for name, vector in zip(NODES, vectors)}
    return {
        "out1": abs((node["v1p"] + node["v1n"]) / 2 - node["vcmo"]),
        "in1": abs((node["vg1p"] + node["vg1n"]) / 2 - node["vcmi"]),
        "out2": abs((node["v2p"] + node["v2n"]) / 2 - node["vcmo"]),
        "in2": abs((node["vg2p"] + node["vg2n"]) / 2 - node["vcmi"]),
    }


def worst(errors):
    name = max(errors, key=errors.get)
    return name, errors[name]


def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{name} missing from the ngspice log")
    return float(found[0])


def simulate(root, folder, header, cells, level, options=True, merge=True, chop=False, timeout=None):
    """One run of bench/modulator.sp in folder: its log, waveforms, seconds and step counts.

    Without options the deck's own .options line is dropped, and without merge the cells go in as
    they are, so that the run is set up as the other benches are. A run still going after timeout
    seconds is stopped.
    """
    with open(os.path.join(root, "bench", "modulator.sp")) as handle:
        template = handle.read()
    if not options:
        template = re.sub(r"^\.options .*\n", "", template, flags=re.MULTILINE | re.IGNORECASE)
    if merge:
        cells = netlist.merged_file(folder, cells, "modulator_cells.spice")
    deck_path = os.path.join(folder, "modulator.sp")
    with open(deck_path, "w") as handle:
        handle.write(build_deck(template, header, cells, root, level, chop))
    log_path = os.path.join(folder, "modulator.log")
    start = time.monotonic()
    try:
        with open(log_path, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"stopped after {timeout} s, see {log_path}") from None
    runtime = time.monotonic() - start
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted)", log, re.MULTILINE | re.IGNORECASE):
        raise RunError(f"ngspice failed (exit {result.returncode}), see {log_path}")
    counts = {"timepoints": int(measured(log, "Transient timepoints")),
              "iterations": int(measured(log, "Transient iterations"))}
    time_s, vectors = waveform.read_columns(os.path.join(folder, "modulator_nodes.txt"), len(NODES))
    return log, time_s, vectors, runtime, counts


def differential(vectors, name):
    return [p - n for p, n in zip(vectors[NODES.index(name + "p")], vectors[NODES.index(name + "n")])]


def trajectory(time_s, vectors, vdd, cycles=CYCLES, chop=False):
    """Decisions by the cycle that uses them, v1 and v2 at the end of each phase 2 and held in the
    phase 1 after it, and for a chopped run the chopper position in each cycle."""
    v1, v2 = differential(vectors, "v1"), differential(vectors, "v2")
    ends = [n * PERIOD_S for n in range(1, cycles + 1)]
    held = [(n + 0.5) * PERIOD_S for n in range(1, cycles)]
    return states.Trajectory(bitstream(time_s, vectors[0], vdd, cycles),
                             [waveform.value_at(time_s, v1, t) for t in ends],
                             [waveform.value_at(time_s, v2, t) for t in ends],
                             [waveform.value_at(time_s, v1, t) for t in held],
                             [waveform.value_at(time_s, v2, t) for t in held],
                             bitstream(time_s, vectors[NODES.index("cha")], vdd, cycles, name="CHA") if chop else None)


def run(root, folder, header, cells, vdd, level, chop=False):
    """The bench at one input level and mode in its own folder."""
    os.makedirs(folder, exist_ok=True)
    log, time_s, vectors, runtime, counts = simulate(root, folder, header, cells, level, chop=chop,
                                                     timeout=CHOP_TIMEOUT_S if chop else None)
    path = trajectory(time_s, vectors, vdd, chop=chop)
    return {"mean": window.mean(window.transistor(path.decisions)),
            "power_uw": -measured(log, "supply_avg") * vdd * 1e6,
            "errors": common_mode_errors(time_s, vectors, CYCLES * PERIOD_S - 0.05 * PERIOD_S),
            "runtime_s": runtime, **counts, "trajectory": path}


def phase_ends(path):
    """v1 and v2 at every phase end, phase 1 and phase 2 in turn, from cycle 2 on."""
    v1 = [value for pair in zip(path.v1_end, path.v1_held) for value in pair]
    v2 = [value for pair in zip(path.v2_end, path.v2_held) for value in pair]
    return v1, v2


def differences(first, second):
    """Decisions that differ, and the largest v1 and v2 differences at the phase ends before the
    first of them."""
    differ = [n for n, (a, b) in enumerate(zip(first.decisions, second.decisions)) if a != b]
    v1_first, v2_first = phase_ends(first)
    v1_second, v2_second = phase_ends(second)
    until = 2 * (differ[0] if differ else CYCLES)
    if until == 0:
        v1_max = v2_max = float("nan")
    else:
        v1_max = max(abs(a - b) for a, b in zip(v1_first[:until], v1_second[:until])) * 1e6
        v2_max = max(abs(a - b) for a, b in zip(v2_first[:until], v2_second[:until])) * 1e6
    return {
        "decisions_differing": len(differ),
        "first_differing_cycle": differ[0] + 1 if differ else 0,
        "v1_max_uv": v1_max,
        "v2_max_uv": v2_max,
        "mean_first": window.mean(window.transistor(first.decisions)),
        "mean_second": window.mean(window.transistor(second.decisions)),
    }


def compare(root, run_folder, out, level, merge_alone=False):
    """The bench's run against the reference run on the same cells, corner and input.

    The reference drops the deck's options and merges no transistors. With merge_alone the bench
    run drops the options too, so that only the merge differs.
    """
    header = os.path.abspath(os.path.join(run_folder, "header.spice"))
    cells = os.path.abspath(os.path.join(run_folder, "cells.spice"))
    with open(header) as handle:
        found = re.findall(r"^\.param vdd=(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"{header} does not set vdd once")
    vdd = float(found[0])
    # the sign-off run's ngspice set-up (device models and options) lies beside its spec folder
    spiceinit = os.path.join(run_folder, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise RunError(f"{spiceinit} is missing; give the folder of one corner of a signoff sim run")
    setups = {"reference": {"options": False, "merge": False}, "bench": {"options": not merge_alone, "merge": True}}

    def one(name):
        folder = os.path.abspath(os.path.join(out, name))
        os.makedirs(folder, exist_ok=True)
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        _, time_s, vectors, runtime, counts = simulate(root, folder, header, cells, level, **setups[name])
        return trajectory(time_s, vectors, vdd), runtime, counts

    # the two runs go side by side, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(setups, pool.map(one, setups)))
    for name, (_, runtime, counts) in runs.items():
        print(f"{name}_runtime_s = {runtime:.0f}")
        print(f"{name}_timepoints = {counts['timepoints']}")
        print(f"{name}_iterations = {counts['iterations']}")
    return differences(runs["reference"][0], runs["bench"][0])


def state_figures(image, folder, parameters, level, path, block_b2):
    """The model from the transistors' state at cycle 20 against the transistor run, and the b2
    that the run's own second-integrator steps show."""
    quiet = states.quiet_parameters(parameters, folder)
    runner = states.model_runner(image, folder, quiet, level, prefix=f"states_{level:+.3g}")
    found = states.compare(path, runner, states.read_parameters(quiet))
    a2, b2 = states.loop_coefficients(path)
    return {"states_v1_uv": found["v1_uv"], "states_v2_mv": found["v2_mv"], "states_flip_mv": found["flip_mv"],
            "states_cycles": found["cycles"], "states_differing": found["differing"],
            "states_segments": found["segments"], "loop_a2": a2, "loop_b2": b2, "loop_b2_error": block_b2 / b2 - 1}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=model.AGREEMENT_DC_V,
                        help="differential input in volts (default %(default)s)")
    parser.add_argument("--negative-level", type=float, default=NEGATIVE_LEVEL_V,
                        help="second input, run beside the first at the corners of --negative-corners")
    parser.add_argument("--negative-corners", default=",".join(NEGATIVE_CORNERS),
                        help="corners that also run the second input, comma-separated (default %(default)s)")
    parser.add_argument("--chop-corners", default=",".join(CHOP_CORNERS),
                        help="corners that also run the first level in chopped mode, comma-separated (default %(default)s)")
    parser.add_argument("--compare", metavar="RUN_FOLDER",
                        help="run the bench against its reference on the header and cells of a sign-off run")
    parser.add_argument("--merge-alone", action="store_true", help="with --compare, keep the options out of both")
    parser.add_argument("--out", default="build/modulator_compare", help="folder of the comparison runs")
    args = parser.parse_args(argv)
    root = os.getcwd()
    if args.compare:
        try:
            found = compare(root, args.compare, args.out, args.level, args.merge_alone)
        except (OSError, ValueError, RunError, waveform.WaveformError, netlist.NetlistError) as error:
            print(f"modulator: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
        return 0
    if args.negative_level >= 0:
        parser.error("--negative-level must be below zero")

    try:
        folder, header, cells, vdd = blocks.signoff_environment()
        corner = os.environ["SIGNOFF_CORNER"]
        runs = {"": (args.level, False)}
        if corner in args.negative_corners.split(","):
            runs["_negative"] = (args.negative_level, False)
        chopped = corner in args.chop_corners.split(",")
        if chopped:
            runs["_chop"] = (args.level, True)

        # every transistor run starts at once, one ngspice thread each, beside the block runs
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
            jobs = {suffix: pool.submit(run, root, os.path.join(folder, f"level{level:+.3g}{'_chop' if chop else ''}"), header,
                                        cells, vdd, level, chop)
                    for suffix, (level, chop) in runs.items()}
            # one block run at a time, since they end long before the transistor runs
            parameters, summary = blocks.parameter_file(root, folder, header, cells, vdd, workers=1,
                                                        with_chop=chopped)
            image = model.compile_model(root, folder)
            results = {}
            for suffix, job in jobs.items():
                try:
                    results[suffix] = job.result()
                except RunError as error:
                    # a failed chopped run leaves its rows unmeasured and the unchopped rows standing
                    if not runs[suffix][1]:
                        raise
                    print(f"modulator: chopped run: {error}", file=sys.stderr)
            runs = {suffix: runs[suffix] for suffix in results}

        figures = {}
        for suffix, (level, chop) in runs.items():
            found = results[suffix]
            where, used = folder, parameters
            if chop:
                # the chopped model takes the ripple and residual offset of the chopped offset bench
                where = os.path.join(folder, "chop")
                os.makedirs(where, exist_ok=True)
                used = model.chopped_parameters(parameters, os.path.join(where, "model.params"),
                                                summary["chop_ripple_v"], summary["chop_offset_v"])
            predicted = model.mean_at_dc(root, where, used, level, image)
            figures.update({f"mean{suffix}": found["mean"], f"model_mean{suffix}": predicted,
                            f"mean_error{suffix}": abs(predicted - found["mean"]),
                            f"power_uw{suffix}": found["power_uw"], f"runtime_s{suffix}": found["runtime_s"],
                            f"timepoints{suffix}": found["timepoints"], f"iterations{suffix}": found["iterations"]})
            figures.update({f"cm_{name}_mv{suffix}": error * 1e3 for name, error in found["errors"].items()})
            state = state_figures(image, where, used, level, found["trajectory"], summary["b2_bare"])
            figures.update({f"{name}{suffix}": value for name, value in state.items()})
        if "_chop" in runs:
            figures["chop_mean_deviation"] = abs(figures["mean_chop"] - args.level / model.FULL_SCALE_V)
            figures["chop_iterations_ratio"] = figures["iterations_chop"] / figures["iterations"]
            figures["chop_ripple_mv"] = summary["chop_ripple_v"] * 1e3
            figures["chop_offset_uv"] = summary["chop_offset_v"] * 1e6
    except (KeyError, OSError, ValueError, RunError, waveform.WaveformError, netlist.NetlistError, blocks.BlockError,
            model.ModelError, states.StateError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    status = 0
    for suffix, (level, chop) in runs.items():
        name, error = worst(results[suffix]["errors"])
        if error > COMMON_MODE_LIMIT_V:
            print(f"modulator: common mode {name} is {error * 1e3:.1f} mV off at the end of the run at "
                  f"{level:+g} V{' chopped' if chop else ''}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
