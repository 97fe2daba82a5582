"""Transistor-level modulator run at +0.2 V: bitstream mean, power and end-of-run common modes."""

import os
import re
import string
import subprocess
import sys
import time

from rufsdm import blocks, model

PERIOD_S = 3.90625e-6
CYCLES = 200
DISCARD = 20
COMMON_MODE_LIMIT_V = 0.020
NODES = ["bs", "v1p", "v1n", "vg1p", "vg1n", "v2p", "v2n", "vg2p", "vg2n", "vcmi", "vcmo"]


class RunError(RuntimeError):
    pass


def build_deck(template, header, netlist, root):
    return string.Template(template).substitute(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=root)


def read_columns(path, count):
    """Read a wrdata file of count vectors on one time scale: time and each vector."""
    time_s, vectors = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise RunError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise RunError(f"{path}:{number}: {error}") from None
            time_s.append(values[0])
            for vector, value in zip(vectors, values[1::2]):
                vector.append(value)
    if len(time_s) < 2:
        raise RunError(f"{path}: no waveform")
    return time_s, vectors


def value_at(time_s, vector, t):
    if not time_s[0] <= t <= time_s[-1]:
        raise RunError(f"time {t:.6g} s lies outside the waveform")
    low, high = 0, len(time_s) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time_s[middle] <= t:
            low = middle
        else:
            high = middle
    span = time_s[high] - time_s[low]
    share = 0.0 if span == 0 else (t - time_s[low]) / span
    return vector[low] + share * (vector[high] - vector[low])


def bitstream(time_s, bs, vdd, cycles=CYCLES, period=PERIOD_S):
    """The decision of each cycle as +1 or -1, read in the middle of its phase 2."""
    bits = []
    for n in range(cycles):
        level = value_at(time_s, bs, (n + 0.75) * period) / vdd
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
    node = {name: value_at(time_s, vector, at) for name, vector in zip(NODES, vectors)}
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


def run(root, folder, header, netlist, vdd):
    with open(os.path.join(root, "bench", "modulator.sp")) as handle:
        deck = build_deck(handle.read(), header, netlist, root)
    deck_path = os.path.join(folder, "modulator.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, "modulator.log")
    start = time.monotonic()
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    runtime = time.monotonic() - start
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted)", log, re.MULTILINE | re.IGNORECASE):
        raise RunError(f"ngspice failed (exit {result.returncode}), see modulator.log")
    power_uw = -measured(log, "supply_avg") * vdd * 1e6
    time_s, vectors = read_columns(os.path.join(folder, "modulator_nodes.txt"), len(NODES))
    bits = bitstream(time_s, vectors[0], vdd)
    errors = common_mode_errors(time_s, vectors, CYCLES * PERIOD_S - 0.05 * PERIOD_S)
    return mean(bits), power_uw, errors, runtime


def model_mean(root, folder, header, netlist, vdd):
    """The model's mean over the same window, with block figures of this corner."""
    path, _ = blocks.parameter_file(root, folder, header, netlist, vdd)
    return model.mean_at_dc(root, folder, path)


def main():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = blocks.signoff_environment()
        value, power_uw, errors, runtime = run(root, folder, header, netlist, vdd)
        predicted = model_mean(root, folder, header, netlist, vdd)
    except (KeyError, OSError, ValueError, RunError, blocks.BlockError, model.ModelError) as error:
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
