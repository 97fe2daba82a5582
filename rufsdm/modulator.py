"""Transistor-level modulator run at a DC input: bitstream mean, power and end-of-run common modes."""

import argparse
import concurrent.futures
import os
import re
import shutil
import string
import subprocess
import sys
import time

from rufsdm import blocks, model, netlist, waveform

PERIOD_S = 3.90625e-6
CYCLES = 200
DISCARD = 20
COMMON_MODE_LIMIT_V = 0.020
NODES = ["bs", "v1p", "v1n", "vg1p", "vg1n", "v2p", "v2n", "vg2p", "vg2n", "vcmi", "vcmo"]


class RunError(RuntimeError):
    pass



def build_deck(template, header, netlist, root, level):
    return string.Template(template).substitute(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=root,
                                                LEVEL=f"{level:.6g}")


def bitstream(time_s, bs, vdd, cycles=CYCLES, period=PERIOD_S):
    """The decision of each cycle as +1 or -1, read in the middle of its phase 2."""
    bits = []
    for n in range(cycles):
        level = waveform.value_at(time_s, bs, (n + 0.75) * period) / vdd
        if 0.2 < level < 0.8:
            raise RunError(f"cycle {n + 1}: bitstream at {level:.2f} of the supply, not a logic level")
        bits.append(1 if level >= 0.8 else -1)
    return bits


def mean(bits, discard=DISCARD):
    kept = bits[discard:]
    if not kept:
        raise RunError("no cycles left after the discarded ones")
    return sum(kept) / len(kept)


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
        raise RunError(f"measure {name} missing from the ngspice log")
    return float(found[0])


def merged_cells(folder, cells):
    """The cells with parallel transistors merged, which the long run evaluates in about half the time."""
    with open(cells) as handle:
        text, _, _ = netlist.merge_parallel(handle.read())
    path = os.path.join(folder, "modulator_cells.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(root, folder, header, cells, level, reference=False):
    """One run of bench/modulator.sp in folder: its log, waveforms and seconds.

    The reference run drops the deck's own options and merges no transistors, so it runs as the
    other benches do.
    """
    with open(os.path.join(root, "bench", "modulator.sp")) as handle:
        template = handle.read()
    if reference:
        template = re.sub(r"^\.options .*\n", "", template, flags=re.MULTILINE | re.IGNORECASE)
    else:
        cells = merged_cells(folder, cells)
    deck_path = os.path.join(folder, "modulator.sp")
    with open(deck_path, "w") as handle:
        handle.write(build_deck(template, header, cells, root, level))
    log_path = os.path.join(folder, "modulator.log")
    start = time.monotonic()
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    runtime = time.monotonic() - start
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted)", log, re.MULTILINE | re.IGNORECASE):
        raise RunError(f"ngspice failed (exit {result.returncode}), see {log_path}")
    time_s, vectors = waveform.read_columns(os.path.join(folder, "modulator_nodes.txt"), len(NODES))
    return log, time_s, vectors, runtime


def run(root, folder, header, cells, vdd, level):
    log, time_s, vectors, runtime = simulate(root, folder, header, cells, level)
    power_uw = -measured(log, "supply_avg") * vdd * 1e6
    bits = bitstream(time_s, vectors[0], vdd)
    errors = common_mode_errors(time_s, vectors, CYCLES * PERIOD_S - 0.05 * PERIOD_S)
    return mean(bits), power_uw, errors, runtime


def phase_ends(time_s, vectors, vdd):
    """Decisions, and v1 and v2 at the end of each phase 1 and phase 2."""
    v1 = [p - n for p, n in zip(vectors[NODES.index("v1p")], vectors[NODES.index("v1n")])]
    v2 = [p - n for p, n in zip(vectors[NODES.index("v2p")], vectors[NODES.index("v2n")])]
    ends = [t * PERIOD_S / 2 for t in range(1, 2 * CYCLES + 1)]
    return (bitstream(time_s, vectors[0], vdd), [waveform.value_at(time_s, v1, t) for t in ends],
            [waveform.value_at(time_s, v2, t) for t in ends])


def differences(first, second):
    """Decisions that differ, and the largest v1 and v2 differences before the first of them."""
    bits1, v1_first, v2_first = first
    bits2, v1_second, v2_second = second
    differ = [n for n, (a, b) in enumerate(zip(bits1, bits2)) if a != b]
    until = 2 * (differ[0] if differ else CYCLES)
    return {
        "decisions_differing": len(differ),
        "first_differing_cycle": differ[0] + 1 if differ else 0,
        "v1_max_uv": max(abs(a - b) for a, b in zip(v1_first[:until], v1_second[:until])) * 1e6,
        "v2_max_uv": max(abs(a - b) for a, b in zip(v2_first[:until], v2_second[:until])) * 1e6,
        "mean_first": mean(bits1),
        "mean_second": mean(bits2),
    }


def compare(root, run_folder, out, level):
    """The bench's run against the reference run on the same cells, corner and input."""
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

    def one(name):
        folder = os.path.abspath(os.path.join(out, name))
        os.makedirs(folder, exist_ok=True)
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        _, time_s, vectors, runtime = simulate(root, folder, header, cells, level, name == "reference")
        return phase_ends(time_s, vectors, vdd), runtime

    # the two runs go side by side, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(("reference", "bench"), pool.map(one, ("reference", "bench"))))
    results = {}
    for name, (ends, runtime) in runs.items():
        results[name] = ends
        print(f"{name}_runtime_s = {runtime:.0f}")
    return differences(results["reference"], results["bench"])


def model_mean(root, folder, header, netlist, vdd, level):
    """The model's mean over the same window, with block figures of this corner."""
    path, _ = blocks.parameter_file(root, folder, header, netlist, vdd)
    return model.mean_at_dc(root, folder, path, level)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--level", type=float, default=model.AGREEMENT_DC_V,
                        help="differential input in volts (default %(default)s)")
    parser.add_argument("--compare", metavar="RUN_FOLDER",
                        help="run the bench against its reference on the header and cells of a sign-off run")
    parser.add_argument("--out", default="build/modulator_compare", help="folder of the comparison runs")
    args = parser.parse_args(argv)
    root = os.getcwd()
    if args.compare:
        try:
            found = compare(root, args.compare, args.out, args.level)
        except (OSError, ValueError, RunError, waveform.WaveformError, netlist.NetlistError) as error:
            print(f"modulator: {error}", file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name} = {value:.4g}")
        return 0
    try:
        folder, header, cells, vdd = blocks.signoff_environment()
        value, power_uw, errors, runtime = run(root, folder, header, cells, vdd, args.level)
        predicted = model_mean(root, folder, header, cells, vdd, args.level)
    except (KeyError, OSError, ValueError, RunError, waveform.WaveformError, netlist.NetlistError, blocks.BlockError,
            model.ModelError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    print(f"mean = {value:.4f}")
    print(f"model_mean = {predicted:.4f}")
    print(f"mean_error = {abs(predicted - value):.4f}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"runtime_s = {runtime:.0f}")
    for name, error in errors.items():
        print(f"cm_{name}_mv = {error * 1e3:.2f}")
    name, error = worst(errors)
    if error > COMMON_MODE_LIMIT_V:
        print(f"modulator: common mode {name} is {error * 1e3:.1f} mV off at the end", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
