"""Real-number model of the modulator, with parameters from block runs at the corner."""

import argparse
import csv
import os
import re
import subprocess
import sys

from rufsdm import blocks, spectrum

SOURCES = ["model/rufsdm_model.sv", "model/rufsdm_tb.sv"]
RECORD = 1 << 18
SWEEP_RECORD = 1 << 17
TONE_HZ = 250.0
FULL_SCALE_V = 0.5
LEVEL_DBFS = -6.0
SMALL_DBFS = -60.0
SWEEP_DBFS = [-100, -80, -60, -40, -20, -10, -6, -4, -3, -2, -1]
AGREEMENT_DC_V = 0.2
AGREEMENT_CYCLES = 200
AGREEMENT_DISCARD = 20
SEED = 7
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


def simulate(image, folder, name, parameters, cycles, tone_bin=0, peak_v=0.0, dc_v=0.0, seed=SEED):
    """One model run; the bitstream goes to NAME.bits and the run's peaks are returned."""
    # the run starts in folder, so every path it is given is absolute
    bits = os.path.abspath(os.path.join(folder, f"{name}.bits"))
    command = ["vvp", "-n", os.path.abspath(image), f"+params={os.path.abspath(parameters)}",
               f"+bits={bits}", f"+cycles={cycles}",
               f"+tone_bin={tone_bin}", f"+amplitude={peak_v:.9g}", f"+dc={dc_v:.9g}", f"+seed={seed}"]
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
    for key in ("v1_peak", "v2_peak", "clips"):
        found = re.findall(rf"^{key} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"model run {name} printed {key} {len(found)} times")
        figures[key] = float(found[0])
    return bits, figures


def tone(image, folder, parameters, level_dbfs, name, record=RECORD, seed=SEED):
    tone_bin = spectrum.coherent_bin(TONE_HZ, record)
    bits, figures = simulate(image, folder, name, parameters, record, tone_bin, amplitude(level_dbfs), seed=seed)
    return spectrum.read_bitstream(bits, record), tone_bin, figures


def figures(root, folder, parameters):
    """SNDR and SFDR at -6 dBFS and dynamic range, from model runs with the given parameters."""
    image = compile_model(root, folder)
    samples, tone_bin, peaks = tone(image, folder, parameters, LEVEL_DBFS, "tone")
    main = spectrum.analyse(samples, tone_bin)
    samples, tone_bin, _ = tone(image, folder, parameters, SMALL_DBFS, "small")
    return {"sndr_db": main.sndr_db, "sfdr_db": main.sfdr_db, "level_dbfs": main.level_dbfs,
            "dr_db": spectrum.dynamic_range(samples, tone_bin, SMALL_DBFS), "v1_peak": peaks["v1_peak"],
            "v2_peak": peaks["v2_peak"], "clips": peaks["clips"]}


def mean_at_dc(root, folder, parameters):
    """Bitstream mean at +0.2 V over the modulator bench's window."""
    image = compile_model(root, folder)
    bits, _ = simulate(image, folder, "agreement", parameters, AGREEMENT_CYCLES, dc_v=AGREEMENT_DC_V)
    samples = spectrum.read_bitstream(bits, AGREEMENT_CYCLES)
    kept = samples[AGREEMENT_DISCARD:]
    return float(kept.mean())


def sweep(root, folder, parameters):
    """SNDR against input level, for the datasheet's dynamic-range curve."""
    image = compile_model(root, folder)
    rows = []
    for level in SWEEP_DBFS:
        samples, tone_bin, _ = tone(image, folder, parameters, level, "sweep", SWEEP_RECORD)
        rows.append((level, spectrum.analyse(samples, tone_bin).sndr_db))
    samples, tone_bin, _ = tone(image, folder, parameters, LEVEL_DBFS, "tone")
    return rows, samples, tone_bin


def bench():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = blocks.signoff_environment()
        path, summary = blocks.parameter_file(root, folder, header, netlist, vdd)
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
        writer = csv.writer(handle)
        writer.writerow(["level_dbfs", "sndr_db"])
        writer.writerows(rows)
    for level, sndr in rows:
        print(f"{level:6.1f} dBFS  SNDR {sndr:6.2f} dB")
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
