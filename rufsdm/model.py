"""Real-number model of the modulator, with parameters from block runs at the corner."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from rufsdm import blocks, noise, spectrum, window

SOURCES = ["model/rufsdm_model.sv", "model/rufsdm_tb.sv"]
RECORD = 1 << 18
TONE_HZ = 250.0
FULL_SCALE_V = 0.5
LEVEL_DBFS = -6.0
SMALL_DBFS = -60.0
AGREEMENT_DC_V = 0.2
SEED = 7
TIMEOUT_S = 900
WORKERS = 2

# chopped mode: the ripple is 3 sigma of the unchopped input offset (0.386 mV, offset bench, 30
# samples at tt, CI run of ac00f0c), and the residual offset is 3 sigma of the chopped offset budget
UNCHOPPED_OFFSET_SIGMA_V = 0.386e-3
CHOP_RIPPLE_V = 3 * UNCHOPPED_OFFSET_SIGMA_V
CHOPPED_OFFSET_SIGMA_V = 20e-6
CHOP_OFFSET_V = 3 * CHOPPED_OFFSET_SIGMA_V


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
    v2 at the end of phase 2, v2 held and the new decision. A chopped run needs a fourth entry, the
    chopper position that the next swap gives (+1 through, -1 crossed).
    """
    # the run starts in folder, so every path it is given is absolute
    bits = os.path.abspath(os.path.join(folder, f"{name}.bits"))
    command = ["vvp", "-n", os.path.abspath(image), f"+params={os.path.abspath(parameters)}",
               f"+bits={bits}", f"+cycles={cycles}",
               f"+tone_bin={tone_bin}", f"+amplitude={peak_v:.9g}", f"+dc={dc_v:.9g}", f"+seed={seed}"]
    if state is not None:
        v1, v2, y, *chop_next = state
        command += [f"+v1_start={v1:.12g}", f"+v2_start={v2:.12g}", f"+y_start={y}",
                    f"+trace={os.path.abspath(os.path.join(folder, name + '.trace'))}"]
        command += [f"+chop_next={position}" for position in chop_next]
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
    """Updates of a run that starts from the state (v1, v2, y), or (v1, v2, y, chop_next), with a DC input."""
    simulate(image, folder, name, parameters, cycles, dc_v=dc_v, state=state)
    return read_trace(os.path.join(folder, f"{name}.trace"), cycles)


def tone(image, folder, parameters, level_dbfs, name, record=RECORD, seed=SEED):
    tone_bin = spectrum.coherent_bin(TONE_HZ, record)
    bits, figures = simulate(image, folder, name, parameters, record, tone_bin, amplitude(level_dbfs), seed=seed)
    return spectrum.read_bitstream(bits, record), tone_bin, figures


def chopped_parameters(parameters, out, ripple=CHOP_RIPPLE_V, residual=CHOP_OFFSET_V, flicker=None):
    """A copy of a parameter file in chopped mode, with the chopped flicker rms if one is given."""
    replaced = {"chop": 1, "chop_ripple": ripple, "chop_offset": residual}
    if flicker is not None:
        replaced["flicker"] = flicker
    with open(parameters) as source:
        kept = [line for line in source if line.split()[:1] not in [[name] for name in replaced]]
    with open(out, "w") as target:
        target.writelines(kept)
        target.writelines(f"{name} 0 {value:.9g}\n" for name, value in replaced.items())
    return out


def figures(root, folder, parameters, chopped=None):
    """SNDR and SFDR at -6 dBFS and dynamic range, from model runs with the given parameters.

    With a chopped parameter file the same two runs are repeated on it for chop_sndr_db and chop_dr_db.
    """
    image = compile_model(root, folder)
    runs = {"tone": (parameters, LEVEL_DBFS), "small": (parameters, SMALL_DBFS)}
    if chopped is not None:
        runs.update({"chop_tone": (chopped, LEVEL_DBFS), "chop_small": (chopped, SMALL_DBFS)})
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(tone, image, folder, path, level, name) for name, (path, level) in runs.items()}
        done = {name: job.result() for name, job in jobs.items()}
    samples, tone_bin, peaks = done["tone"]
    small_samples, small_bin, _ = done["small"]
    main = spectrum.analyse(samples, tone_bin)
    found = {"sndr_db": main.sndr_db, "sfdr_db": main.sfdr_db, "level_dbfs": main.level_dbfs,
             "dr_db": spectrum.dynamic_range(small_samples, small_bin, SMALL_DBFS), "v1_peak": peaks["v1_peak"],
             "v2_peak": peaks["v2_peak"], "v1_swing": peaks["v1_swing"], "v2_swing": peaks["v2_swing"],
             "headroom1_v": peaks["clip1"] - peaks["v1_swing"], "headroom2_v": peaks["clip2"] - peaks["v2_swing"],
             "clips": peaks["clips"], "dc_bins_left_out": spectrum.DC_BINS,
             "counted_from_hz": spectrum.DC_BINS * spectrum.CLOCK_HZ / RECORD}
    if chopped is not None:
        samples, tone_bin, _ = done["chop_tone"]
        small_samples, small_bin, _ = done["chop_small"]
        found["chop_sndr_db"] = spectrum.analyse(samples, tone_bin).sndr_db
        found["chop_dr_db"] = spectrum.dynamic_range(small_samples, small_bin, SMALL_DBFS)
    return found


def mean_at_dc(root, folder, parameters, level=AGREEMENT_DC_V, image=None, prefix="agreement"):
    """Bitstream mean at a DC input over the window of the agreement rows."""
    image = image or compile_model(root, folder)
    cycles = window.LAST_CYCLE
    bits, _ = simulate(image, folder, f"{prefix}_{level:+.3g}", parameters, cycles, dc_v=level)
    return window.mean(window.model([int(value) for value in spectrum.read_bitstream(bits, cycles)]))


def chopped_figures(root, folder, parameters, amplifier):
    """Figures in both modes; the chopped runs take the amplifier's flicker folded about fs/2."""
    flicker = noise.measure_chopped(amplifier)
    chopped = chopped_parameters(parameters, os.path.join(folder, "chop.params"), flicker=flicker)
    return {**figures(root, folder, parameters, chopped), "chop_flicker_uv": flicker * 1e6,
            "chop_ripple_mv": CHOP_RIPPLE_V * 1e3, "chop_offset_uv": CHOP_OFFSET_V * 1e6}


def from_file(params, amplifier, out):
    """The bench's model figures from a parameter file and amplifier density of an earlier run."""
    root = os.getcwd()
    try:
        os.makedirs(out, exist_ok=True)
        results = chopped_figures(root, os.path.abspath(out), os.path.abspath(params), amplifier)
    except (OSError, ValueError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench():
    root = os.getcwd()
    try:
        folder, header, netlist, vdd = blocks.signoff_environment()
        path, summary = blocks.parameter_file(root, folder, header, netlist, vdd, with_transfer=True)
        results = chopped_figures(root, folder, path, os.path.join(folder, "noise_amplifier.txt"))
    except (KeyError, OSError, ValueError, blocks.BlockError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in {**summary, **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs and model figures at the signoff corner")
    rerun = commands.add_parser("figures", help="model figures from the parameter file and amplifier noise of a run")
    rerun.add_argument("--params", required=True, help="model parameter file of one corner")
    rerun.add_argument("--amplifier", required=True, help="the noise bench's noise_amplifier.txt of the same run")
    rerun.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.command == "figures":
        return from_file(args.params, args.amplifier, args.out)
    return bench()


if __name__ == "__main__":
    sys.exit(main())
