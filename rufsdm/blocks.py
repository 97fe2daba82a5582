"""Block runs at one corner that give the real-number model its parameters."""

import concurrent.futures
import math
import os
import re
import subprocess

import numpy as np

from rufsdm import noise, waveform

PERIOD_S = 3.90625e-6
REFERENCE_V = 0.5
TABLE_START_V = -0.8
TABLE_STEP_V = 0.05
TABLE_POINTS = 33
CLIP_GAIN_SHARE = 0.1
BLOCK_WORKERS = 3

# input and decision of each step cycle of bench/model_settling.sp, in its order
STEP_CYCLES = [4, 5, 6, 7]
STEP_INPUTS_V = [0.25, 0.25, -0.25, -0.25]
STEP_DECISIONS = [-1, -1, 1, 1]
SAMPLE_IN_PHASE1_S = 1.85e-6
KICK_WINDOW_S = 300e-9
GRID_S = 0.5e-9
SECOND_STEP_MIN_V = 0.04

# static transfer of the first integrator
IDEAL_A1 = 0.2
TRANSFER_MIN_LEVELS = 9
TRANSFER_CONDITION_MAX = 100.0
# a coefficient counts as resolved beyond this many standard errors; otherwise its harmonic is a bound
RESOLVED_SE = 3.0
HARMONIC_PEAK_V = 0.25

# virtual-ground capacitance over Ci, estimates: about 1 pF of input-pair gate against 5 pF and 1 pF
PARASITIC = {1: 0.2, 2: 1.0}


class BlockError(RuntimeError):
    pass


def inline(path, seen=()):
    """A deck's text with every .include replaced by the file it names, relative to the includer."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), match.group(1)))
            if target in seen:
                raise BlockError(f"{path}: {target} includes itself")
            lines.extend(inline(target, seen + (target,)).splitlines())
    return "\n".join(lines) + "\n"


def deck_text(bench_path, header, netlist):
    body = inline(bench_path).splitlines()
    return "\n".join([body[0], f".include {header}", f".include {netlist}"] + body[1:]) + "\n"


def simulate(root, folder, name, header, netlist):
    """Run bench/NAME.sp with the corner's header and cells in folder; return its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(os.path.join(root, "bench", f"{name}.sp"), header, netlist))
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|.*simulation\(s\) aborted)", log, re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"ngspice failed on {name} (exit {result.returncode}), see {log_path}")
    return log


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]!r} is not a number") from None


# amplifier gain against output

def pairs(log, tag, what):
    """The (number, number) pairs that a bench echoed as 'tag = a b', with their log line numbers."""
    found = []
    for number, line in enumerate(log.splitlines(), 1):
        if not line.startswith(tag):
            continue
        fields = line.split("=", 1)[1].split()
        try:
            first, second = (float(field) for field in fields)
        except ValueError:
            raise BlockError(f"line {number}: unreadable {what} {line!r}") from None
        found.append((number, first, second))
    return found


def gain_points(log):
    """The (held output, gain) pairs of bench/gain_sweep.inc, by output."""
    points = []
    for number, held, gain in pairs(log, "gain_point", "gain point"):
        if not gain > 0:
            raise BlockError(f"line {number}: gain {gain} is not positive")
        points.append((held, gain))
    if len(points) < 5 or not any(held > 0 for held, _ in points) or not any(held < 0 for held, _ in points):
        raise BlockError("the gain sweep holds too few points on either side")
    return sorted(points)


def gain_at(points, v):
    if v <= points[0][0]:
        return points[0][1]
    for (v0, g0), (v1, g1) in zip(points, points[1:]):
        if v <= v1:
            return g0 + (g1 - g0) * (v - v0) / (v1 - v0) if v1 > v0 else g1
    return points[-1][1]


def clip_level(points):
    """The smaller output, of either sign, at which the gain has fallen to a tenth of its value at zero."""
    floor = CLIP_GAIN_SHARE * gain_at(points, 0.0)
    levels = []
    for side in (1, -1):
        ordered = sorted((p for p in points if p[0] * side >= 0), key=lambda p: abs(p[0]))
        level = abs(ordered[-1][0])
        for (v0, g0), (v1, g1) in zip(ordered, ordered[1:]):
            if g1 < floor <= g0:
                level = abs(v0) + (abs(v1) - abs(v0)) * (g0 - floor) / (g0 - g1)
                break
        levels.append(level)
    return min(levels)


def input_table(points, start=TABLE_START_V, step=TABLE_STEP_V, count=TABLE_POINTS, resolution=1e-3):
    """Input needed to hold each output of the model's grid, the integral of 1/gain from zero."""
    table = []
    for k in range(count):
        target = start + k * step
        slices = max(1, round(abs(target) / resolution))
        width = target / slices
        table.append(sum(width / gain_at(points, (j + 0.5) * width) for j in range(slices)))
    return table


# large steps

def phase2_window(time_s, phase, vdd, cycle):
    """Rise and fall of the early phase-2 line within a cycle."""
    start = (cycle + 0.4) * PERIOD_S
    rise = fall = None
    for t0, t1, p0, p1 in zip(time_s, time_s[1:], phase, phase[1:]):
        if t1 < start:
            continue
        if rise is None and p0 < vdd / 2 <= p1:
            rise = t0 + (t1 - t0) * (vdd / 2 - p0) / (p1 - p0)
        elif rise is not None and p0 >= vdd / 2 > p1:
            fall = t0 + (t1 - t0) * (p0 - vdd / 2) / (p0 - p1)
            break
    if rise is None or fall is None or fall > (cycle + 1.05) * PERIOD_S:
        raise BlockError(f"cycle {cycle}: no phase-2 pulse on the early phase line")
    return rise, fall


def step_response(time_s, signal, rise, fall):
    """Kick, slew rate and linear time constant of one phase-2 step."""
    count = int((fall - rise) / GRID_S)
    grid = [rise + k * GRID_S for k in range(count)]
    wave = [waveform.value_at(time_s, signal, t) for t in grid]
    start, final = wave[0], wave[-1]
    step = final - start
    if step == 0:
        raise BlockError("a step cycle has no step")
    sign = 1 if step > 0 else -1

    window = int(KICK_WINDOW_S / GRID_S)
    lowest = min(range(window), key=lambda k: sign * (wave[k] - start))
    kick = min(0.0, sign * (wave[lowest] - start) / abs(step))
    if kick == 0.0:
        lowest = 0
    origin = wave[lowest]
    distance = abs(final - origin)

    def first(share):
        for k in range(lowest, count):
            if sign * (wave[k] - origin) >= share * distance:
                return grid[k]
        raise BlockError("a step never reaches its final value")

    t10, t90 = first(0.1), first(0.9)
    slew = 0.8 * distance / (t90 - t10)
    last_outside = max((k for k in range(lowest, count) if abs(final - wave[k]) > 0.01 * distance), default=lowest)
    t99 = grid[min(last_outside + 1, count - 1)]
    tau = max(t99 - t90, GRID_S) / math.log(10)
    return {"step": step, "kick": kick, "slew": slew, "tau": tau, "settle": t99 - rise}


def settling(path, vdd):
    """Coefficients and phase-2 settling of both integrators from bench/model_settling.sp."""
    time_s, (v1p, v1n, v2p, v2n, phase, supply) = waveform.read_columns(path, 6)
    v1 = [p - n for p, n in zip(v1p, v1n)]
    v2 = [p - n for p, n in zip(v2p, v2n)]
    held1, held2 = [], []
    for cycle in STEP_CYCLES + [STEP_CYCLES[-1] + 1]:
        t = cycle * PERIOD_S + SAMPLE_IN_PHASE1_S
        held1.append(waveform.value_at(time_s, v1, t))
        held2.append(waveform.value_at(time_s, v2, t))
    steps1 = [b - a for a, b in zip(held1, held1[1:])]
    steps2 = [b - a for a, b in zip(held2, held2[1:])]

    # first integrator: one capacitor samples input and reference
    drive = [x - REFERENCE_V * y for x, y in zip(STEP_INPUTS_V, STEP_DECISIONS)]
    a1 = sum(s * u for s, u in zip(steps1, drive)) / sum(u * u for u in drive)

    # second integrator: v1 through Cs2, the decision through Cd2, least squares
    u = held1[:-1]
    w = [-REFERENCE_V * y for y in STEP_DECISIONS]
    suu = sum(a * a for a in u)
    sww = sum(b * b for b in w)
    suw = sum(a * b for a, b in zip(u, w))
    su = sum(s * a for s, a in zip(steps2, u))
    sw = sum(s * b for s, b in zip(steps2, w))
    determinant = suu * sww - suw * suw
    if abs(determinant) < 1e-9:
        raise BlockError("the second integrator's steps do not separate its two coefficients")
    a2 = (su * sww - sw * suw) / determinant
    b2 = (sw * suu - su * suw) / determinant

    responses1, responses2, windows = [], [], []
    for cycle in STEP_CYCLES:
        rise, fall = phase2_window(time_s, phase, vdd, cycle)
        windows.append(fall - rise)
        responses1.append(step_response(time_s, v1, rise, fall))
        if abs(waveform.value_at(time_s, v2, fall) - waveform.value_at(time_s, v2, rise)) >= SECOND_STEP_MIN_V:
            responses2.append(step_response(time_s, v2, rise, fall))
    if not responses2:
        raise BlockError("no second-integrator step is large enough to fit")

    def slowest(responses):
        return {
            "kick": min(r["kick"] for r in responses),
            "slew": min(r["slew"] for r in responses),
            "tau": max(r["tau"] for r in responses),
            "settle": max(r["settle"] for r in responses),
        }

    return {"a1": a1, "a2": a2, "b2": b2, "phase2_time": min(windows),
            "first": slowest(responses1), "second": slowest(responses2)}


# static transfer of the first integrator

def transfer_points(log):
    """The (input, v1 step per cycle) pairs of bench/int1_transfer.sp, in volts."""
    # the bench prints the step less its ideal x/5, because echo keeps six digits
    return [(level, IDEAL_A1 * level + deviation_uv * 1e-6)
            for _, level, deviation_uv in pairs(log, "transfer_point", "transfer point")]


def harmonic_dbc(coefficient, power, peak_v=HARMONIC_PEAK_V):
    """Second or third harmonic of x + c x^power for a sine of the given peak, in dBc."""
    share = abs(coefficient) * peak_v ** (power - 1) / 2 ** (power - 1)
    return 20 * math.log10(share) if share > 0 else -math.inf


def fit_transfer(points):
    """Least squares of q = g1 x + g2 x^2 + g3 x^3 on the steps less the mean zero-input step."""
    zero = [step for level, step in points if level == 0.0]
    levels = {level for level, _ in points}
    if not zero:
        raise BlockError("the transfer bench gave no zero-input step")
    if len(levels) < TRANSFER_MIN_LEVELS:
        raise BlockError(f"the transfer bench gave {len(levels)} levels, fewer than {TRANSFER_MIN_LEVELS}")
    if min(levels) > -HARMONIC_PEAK_V or max(levels) < HARMONIC_PEAK_V:
        raise BlockError(f"the transfer levels do not reach +-{HARMONIC_PEAK_V} V")

    offset = sum(zero) / len(zero)
    x = np.array([level for level, _ in points])
    q = np.array([step for _, step in points]) - offset
    design = np.column_stack([x, x ** 2, x ** 3])
    scale = np.linalg.norm(design, axis=0)
    condition = np.linalg.cond(design / scale)
    if not condition < TRANSFER_CONDITION_MAX:
        raise BlockError(f"the transfer fit is ill-conditioned (condition number {condition:.3g})")
    solution = np.linalg.lstsq(design / scale, q, rcond=None)[0]
    g1, g2, g3 = (float(value) for value in solution / scale)
    residual = q - design @ (solution / scale)

    # standard errors from the scatter about the fit; g1's own error is far smaller than g1
    variance = float(residual @ residual) / (len(q) - design.shape[1])
    covariance = variance * np.linalg.inv(design.T @ design)
    se2, se3 = (float(np.sqrt(covariance[k, k])) / abs(g1) for k in (1, 2))

    return {"g1": g1, "g2": g2, "g3": g3, "gain_error": g1 / IDEAL_A1 - 1,
            "c2": g2 / g1, "c3": g3 / g1, "c2_se": se2, "c3_se": se3,
            "residual_uv": float(np.sqrt(np.mean(residual ** 2))) * 1e6,
            "zero_spread_uv": (max(zero) - min(zero)) * 1e6}


def harmonic_figure(coefficient, error, power):
    """The harmonic in dBc where the coefficient is resolved, else the bound that its error sets,
    and whether it was resolved."""
    if abs(coefficient) > RESOLVED_SE * error:
        return harmonic_dbc(coefficient, power), True
    return harmonic_dbc(abs(coefficient) + RESOLVED_SE * error, power), False


# all block runs of one corner

def measure(root, folder, header, netlist, vdd, with_transfer=False):
    """Run the block benches in folder and return the model's parameters and a summary.

    The static transfer is measured only when asked for (the model bench). The modulator bench's
    agreement runs at +0.2 and -0.35 V leave it out: c3 x^2 was under 2e-5 at tt, far below one
    decision in 180.
    """
    # the block benches write files of their own names, so they run side by side
    names = ["model_gain1", "model_gain2", "model_settling", "noise", "comparator_offset"]
    if with_transfer:
        names.insert(0, "int1_transfer")
    with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        jobs = {name: pool.submit(simulate, root, folder, name, header, netlist) for name in names}
        logs = {name: job.result() for name, job in jobs.items()}

    gains = {which: gain_points(logs[f"model_gain{which}"]) for which in (1, 2)}
    try:
        steps = settling(os.path.join(folder, "settling.txt"), vdd)
    except waveform.WaveformError as error:
        raise BlockError(f"settling: {error}") from None

    if with_transfer:
        transfer = fit_transfer(transfer_points(logs["int1_transfer"]))

    try:
        thermal, flicker = noise.measure(folder)
    except (OSError, noise.NoiseDataError) as error:
        raise BlockError(f"noise: {error}") from None

    log = logs["comparator_offset"]
    offset_mv = printed(log, "offset_mv")
    hysteresis_mv = printed(log, "hysteresis_mv")

    parameters = {}
    summary = {}
    for which, key in ((1, "first"), (2, "second")):
        points = gains[which]
        gain0 = gain_at(points, 0.0)
        ratio = steps["a1"] if which == 1 else steps["a2"] + steps["b2"]
        # the measured steps carry the static gain error, which the model's charge equation adds again
        correction = 1 + (1 + ratio + PARASITIC[which]) / gain0
        if which == 1:
            parameters["a1"] = steps["a1"] * correction
        else:
            parameters["a2"] = steps["a2"] * correction
            parameters["b2"] = steps["b2"] * correction
        parameters[f"parasitic{which}"] = PARASITIC[which]
        parameters[f"error{which}"] = input_table(points)
        parameters[f"clip{which}"] = clip_level(points)
        response = steps[key]
        parameters[f"kick{which}"] = response["kick"]
        parameters[f"slew{which}"] = response["slew"]
        parameters[f"tau{which}"] = response["tau"]
        summary[f"gain{which}_db"] = 20 * math.log10(gain0)
        summary[f"gain{which}_swing_db"] = 20 * math.log10(min(gain_at(points, 0.3), gain_at(points, -0.3)))
        summary[f"clip{which}_v"] = parameters[f"clip{which}"]
        summary[f"kick{which}"] = response["kick"]
        summary[f"slew{which}_v_per_us"] = response["slew"] * 1e-6
        summary[f"tau{which}_ns"] = response["tau"] * 1e9
        summary[f"settle{which}_ns"] = response["settle"] * 1e9
    parameters["phase2_time"] = steps["phase2_time"]
    parameters["thermal"] = thermal
    parameters["flicker"] = flicker
    parameters["comparator_offset"] = offset_mv * 1e-3
    parameters["comparator_hysteresis"] = hysteresis_mv * 1e-3
    summary.update({"a1": steps["a1"], "a2": steps["a2"], "b2": steps["b2"],
                    "phase2_ns": steps["phase2_time"] * 1e9, "thermal_uv": thermal * 1e6,
                    "flicker_uv": flicker * 1e6, "comparator_offset_mv": offset_mv,
                    "comparator_hysteresis_mv": hysteresis_mv})
    if with_transfer:
        parameters["transfer2"] = transfer["c2"]
        parameters["transfer3"] = transfer["c3"]
        hd2, resolved2 = harmonic_figure(transfer["c2"], transfer["c2_se"], 2)
        hd3, resolved3 = harmonic_figure(transfer["c3"], transfer["c3_se"], 3)
        summary.update({"transfer_gain_error": transfer["gain_error"], "transfer_c2": transfer["c2"],
                        "transfer_c2_se": transfer["c2_se"], "transfer_c3": transfer["c3"],
                        "transfer_c3_se": transfer["c3_se"], "transfer_hd2_dbc": hd2,
                        "transfer_hd2_resolved": int(resolved2), "transfer_hd3_dbc": hd3,
                        "transfer_hd3_resolved": int(resolved3), "transfer_residual_uv": transfer["residual_uv"],
                        "transfer_zero_spread_uv": transfer["zero_spread_uv"]})
    return parameters, summary


def signoff_environment():
    """Run folder, corner header, cells and supply that signoff gives a command bench."""
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def parameter_file(root, folder, header, netlist, vdd, with_transfer=False):
    """Block runs in folder, and the model's parameter file that they give."""
    parameters, summary = measure(root, folder, header, netlist, vdd, with_transfer)
    path = os.path.join(folder, "model.params")
    write_parameters(path, parameters)
    return path, summary


def write_parameters(path, parameters):
    """The model's parameter file: one 'name index value' a line."""
    with open(path, "w") as handle:
        for name, value in parameters.items():
            values = value if isinstance(value, list) else [value]
            for index, item in enumerate(values):
                if not math.isfinite(item):
                    raise BlockError(f"parameter {name} is {item}")
                handle.write(f"{name} {index} {item:.9g}\n")
