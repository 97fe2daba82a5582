"""Block runs at one corner that give the real-number model its parameters."""

import concurrent.futures
import math
import os
import re
import subprocess

import numpy as np

from rufsdm import noise, waveform
from rufsdm.netlist import merged_file

PERIOD_S = 3.90625e-6
REFERENCE_V = 0.5
TABLE_START_V = -0.8
TABLE_STEP_V = 0.05
TABLE_POINTS = 33
CLIP_GAIN_SHARE = 0.1
BLOCK_WORKERS = 3
# a CHOP rise after the chopped offset bench has ended, which holds the choppers through
CHOP_NEVER = "1"
# transient block benches that run on the merged cells
MERGED_BENCHES = ("model_gain1", "model_gain2", "model_settling")

# input and decision of each step cycle of bench/model_settling.sp, in its order; the input holds
# after the last. Input, decision and a constant are orthogonal over the eight cycles, and so are
# the next cycle's input, the decision and a constant, so that the input and reference
# coefficients, the offset and the phase-2-end steps come apart
STEP_CYCLES = [20, 21, 22, 23, 24, 25, 26, 27]
STEP_INPUTS_V = [0.25, 0.25, -0.25, -0.25, -0.25, -0.25, 0.25, 0.25]
STEP_DECISIONS = [-1, 1, -1, 1, -1, 1, 1, -1]
SAMPLE_IN_PHASE1_S = 1.85e-6
# the end of phase 2 is read this long before the early phase-2 line falls
END_BEFORE_FALL_S = 5e-9
KICK_WINDOW_S = 300e-9
GRID_S = 0.5e-9
# the settling figures come from the large steps only; a small step's linear settling would read
# as a slow slew
FIRST_STEP_MIN_V = 0.1
SECOND_STEP_MIN_V = 0.04
SMALLEST_STEP_V = 0.005
# largest condition number of a coefficient fit's design, columns scaled to unit length
FIT_CONDITION_MAX = 10.0
# the loop coefficients that the settling run gives the model, as its parameter keys
COEFFICIENTS = ["a1", "r1", "offset1", "step1", "step1_y", "step1_x", "a2", "b2", "offset2", "step2", "step2_y"]
# ideal capacitor ratios that start the charge equation before the fit gives its own
IDEAL_RATIO = {1: 0.2, 2: 0.35}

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


def simulate(root, folder, name, header, netlist, bench=None, parameters=None):
    """Run bench/NAME.sp (or bench/BENCH.sp as NAME) with the corner's header and cells in folder,
    with its .param values replaced by those given; return its log."""
    path = os.path.join(folder, f"{name}.sp")
    text = deck_text(os.path.join(root, "bench", f"{bench or name}.sp"), header, netlist)
    for key, value in (parameters or {}).items():
        text, count = re.subn(rf"^(\.param\b.*\s){key}=\S+", rf"\g<1>{key}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"{bench or name}: .param {key} set {count} times, not once")
    with open(path, "w") as handle:
        handle.write(text)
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


def table_input(table, v, start=TABLE_START_V, step=TABLE_STEP_V):
    """The amplifier input that an input table gives for output v, interpolated as the model does."""
    position = min(max((v - start) / step, 0.0), len(table) - 1.0)
    k = min(int(position), len(table) - 2)
    share = position - k
    return table[k] + share * (table[k + 1] - table[k])


def phase2_charge(v_start, v_end, table, ratio, parasitic):
    """Charge over Ci that takes an integrator from v_start, held in phase 1, to v_end at the end of
    phase 2, by the model's equation v' + (1 + a + cp) e(v') = v + (1 + cp) e(v) + q. Without a table
    the amplifier is taken as ideal and q is the step itself."""
    if table is None:
        return v_end - v_start
    return (v_end + (1 + ratio + parasitic) * table_input(table, v_end)
            - v_start - (1 + parasitic) * table_input(table, v_start))


def least_squares(rows, values, names, what):
    """Least squares of values on the columns of rows, with the rms residual. The fit fails when the
    columns, scaled to unit length, are near dependent or leave no residual to judge it by."""
    design = np.array(rows, dtype=float)
    target = np.array(values, dtype=float)
    if design.shape[0] <= design.shape[1]:
        raise BlockError(f"{what}: {design.shape[0]} steps for {design.shape[1]} coefficients")
    scale = np.linalg.norm(design, axis=0)
    condition = np.linalg.cond(design / scale) if np.all(scale > 0) else math.inf
    if not condition < FIT_CONDITION_MAX:
        raise BlockError(f"{what}: the steps do not separate {', '.join(names)} "
                         f"(condition number {condition:.3g})")
    solution = np.linalg.lstsq(design / scale, target, rcond=None)[0] / scale
    residual = target - design @ solution
    return dict(zip(names, (float(value) for value in solution))), float(np.sqrt(np.mean(residual ** 2)))


def settling(path, vdd, tables=None, parasitic=PARASITIC, cycles=STEP_CYCLES, inputs=STEP_INPUTS_V,
             decisions=STEP_DECISIONS):
    """Coefficients, phase-2-end steps and phase-2 settling of both integrators from
    bench/model_settling.sp.

    Over phase 2 of each step cycle, from v held in phase 1 to v at the end of phase 2:
    v1 by a1 x - r1 Vref y + offset1, v2 by a2 v1 - b2 Vref y + offset2, with v1 as held in that
    phase 1; both as charges through the amplifiers' input tables when tables ({1: ..., 2: ...},
    as input_table gives them) are given, as the model applies them. From the end of phase 2 to
    the next phase 1 v1 steps by step1 + step1_y y + step1_x x', where x' is the input of that
    phase 1 (the input holds after the last step cycle), and v2 by step2 + step2_y y.
    """
    if not len(cycles) == len(inputs) == len(decisions):
        raise BlockError("the step pattern's cycles, inputs and decisions differ in number")
    time_s, (v1p, v1n, v2p, v2n, phase, supply) = waveform.read_columns(path, 6)
    v1 = [p - n for p, n in zip(v1p, v1n)]
    v2 = [p - n for p, n in zip(v2p, v2n)]
    windows = [phase2_window(time_s, phase, vdd, cycle) for cycle in cycles]

    def held(v, cycle):
        return waveform.value_at(time_s, v, cycle * PERIOD_S + SAMPLE_IN_PHASE1_S)

    held1 = [held(v1, cycle) for cycle in cycles]
    held2 = [held(v2, cycle) for cycle in cycles]
    end1 = [waveform.value_at(time_s, v1, fall - END_BEFORE_FALL_S) for _, fall in windows]
    end2 = [waveform.value_at(time_s, v2, fall - END_BEFORE_FALL_S) for _, fall in windows]
    jump1 = [held(v1, cycle + 1) - end for cycle, end in zip(cycles, end1)]
    jump2 = [held(v2, cycle + 1) - end for cycle, end in zip(cycles, end2)]

    following = list(inputs[1:]) + [inputs[-1]]
    rows1 = [[x, -REFERENCE_V * y, 1.0] for x, y in zip(inputs, decisions)]
    rows2 = [[v, -REFERENCE_V * y, 1.0] for v, y in zip(held1, decisions)]

    def coefficients(table1, table2):
        ratio = dict(IDEAL_RATIO)
        # the ratio weighs only the amplifier's input, so a few passes with the fitted one suffice
        for _ in range(3):
            charge1 = [phase2_charge(h, e, table1, ratio[1], parasitic[1]) for h, e in zip(held1, end1)]
            charge2 = [phase2_charge(h, e, table2, ratio[2], parasitic[2]) for h, e in zip(held2, end2)]
            first, residual1 = least_squares(rows1, charge1, ("a1", "r1", "offset1"), "first integrator")
            second, residual2 = least_squares(rows2, charge2, ("a2", "b2", "offset2"), "second integrator")
            ratio = {1: first["a1"], 2: second["a2"] + second["b2"]}
        return first, second, residual1, residual2

    tables = tables or {}
    first, second, residual1, residual2 = coefficients(tables.get(1), tables.get(2))
    # the same fit on the bare steps, as a fit of the loop's own trajectory gives it
    bare_first, bare_second, _, _ = coefficients(None, None)
    # the sampling plates go from the reference to the next input when phase 1 starts, and their
    # coupling to the virtual grounds moves v1 with that input
    step1, step_residual1 = least_squares([[1.0, y, x] for y, x in zip(decisions, following)], jump1,
                                          ("step1", "step1_y", "step1_x"), "first integrator's phase-2 end")
    step2, step_residual2 = least_squares([[1.0, y] for y in decisions], jump2, ("step2", "step2_y"),
                                          "second integrator's phase-2 end")

    def responses(wave, least):
        sizes = [abs(waveform.value_at(time_s, wave, fall) - waveform.value_at(time_s, wave, rise))
                 for rise, fall in windows]
        # a circuit whose steps all fall short, such as one without its second feedback, is still
        # described by its largest step, so that its loop can be judged
        chosen = [k for k, size in enumerate(sizes) if size >= least] or [sizes.index(max(sizes))]
        if sizes[chosen[0]] < SMALLEST_STEP_V:
            raise BlockError("no step of one integrator is large enough to fit its settling")
        return [step_response(time_s, wave, *windows[k]) for k in chosen]

    responses1 = responses(v1, FIRST_STEP_MIN_V)
    responses2 = responses(v2, SECOND_STEP_MIN_V)

    def slowest(responses):
        return {
            "kick": min(r["kick"] for r in responses),
            "slew": min(r["slew"] for r in responses),
            "tau": max(r["tau"] for r in responses),
            "settle": max(r["settle"] for r in responses),
        }

    return {**first, **second, **step1, **step2,
            "bare": {"a1": bare_first["a1"], "r1": bare_first["r1"], "a2": bare_second["a2"],
                     "b2": bare_second["b2"]},
            "residual1": residual1, "residual2": residual2,
            "step_residual1": step_residual1, "step_residual2": step_residual2,
            "phase2_time": min(fall - rise for rise, fall in windows),
            "first": {**slowest(responses1), "steps": len(responses1)},
            "second": {**slowest(responses2), "steps": len(responses2)}}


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

def measure(root, folder, header, netlist, vdd, with_transfer=False, workers=BLOCK_WORKERS, with_chop=False):
    """Run the block benches in folder and return the model's parameters and a summary.

    The static transfer is measured only when asked for (the model bench). The modulator bench's
    agreement runs at +0.2 and -0.35 V leave it out: c3 x^2 was under 2e-5 at tt, far below one
    decision in 180. The chopped offset bench runs, chopped and with CHOP held low, only for the
    modulator bench's chopped run: chopping adds its fs/2 ripple and changes the input-referred
    offset by the difference of the two, while the block fits hold the unchopped offset.
    """
    # the block benches write files of their own names, so they run side by side
    names = ["model_gain1", "model_gain2", "model_settling", "noise", "comparator_offset"]
    if with_transfer:
        names.insert(0, "int1_transfer")
    # The gain and settling benches take the cells with parallel fingers merged, as the modulator
    # bench does (design note: run time of the block runs). The transfer bench resolves tenths of a
    # microvolt, which the merged cells do not hold, and the noise and comparator benches are short.
    merged = merged_file(folder, netlist)
    cells = {name: merged if name in MERGED_BENCHES else netlist for name in names}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(simulate, root, folder, name, header, cells[name]) for name in names}
        if with_chop:
            jobs["chop_offset"] = pool.submit(simulate, root, folder, "chop_offset", header, netlist)
            jobs["chop_offset_low"] = pool.submit(simulate, root, folder, "chop_offset_low", header, netlist,
                                                  "chop_offset", {"chop_rise": CHOP_NEVER})
        logs = {name: job.result() for name, job in jobs.items()}

    gains = {which: gain_points(logs[f"model_gain{which}"]) for which in (1, 2)}
    # the fit takes the amplifiers' finite gain out through the model's own charge equation, so that
    # the model does not apply it twice; the input and reference coefficients carry it alike
    tables = {which: input_table(points) for which, points in gains.items()}
    try:
        steps = settling(os.path.join(folder, "settling.txt"), vdd, tables)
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

    parameters = {name: steps[name] for name in COEFFICIENTS}
    summary = {name: steps[name] for name in COEFFICIENTS}
    summary.update({"a2_bare": steps["bare"]["a2"], "b2_bare": steps["bare"]["b2"],
                    "fit_residual1_uv": steps["residual1"] * 1e6, "fit_residual2_uv": steps["residual2"] * 1e6,
                    "step_residual1_uv": steps["step_residual1"] * 1e6,
                    "step_residual2_uv": steps["step_residual2"] * 1e6})
    for which, key in ((1, "first"), (2, "second")):
        points = gains[which]
        gain0 = gain_at(points, 0.0)
        parameters[f"parasitic{which}"] = PARASITIC[which]
        parameters[f"error{which}"] = tables[which]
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
        summary[f"settle{which}_steps"] = response["steps"]
    parameters["phase2_time"] = steps["phase2_time"]
    parameters["thermal"] = thermal
    parameters["flicker"] = flicker
    parameters["comparator_offset"] = offset_mv * 1e-3
    parameters["comparator_hysteresis"] = hysteresis_mv * 1e-3
    summary.update({"phase2_ns": steps["phase2_time"] * 1e9, "thermal_uv": thermal * 1e6,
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
    if with_chop:
        chopped, low = logs["chop_offset"], logs["chop_offset_low"]
        # the bench's ripple is the crossed cycles' displacement, the model's the through cycles'
        summary["chop_ripple_v"] = -printed(chopped, "ripple_mv") * 1e-3
        summary["chop_offset_v"] = (printed(chopped, "offset_uv") - printed(low, "offset_uv")) * 1e-6
    return parameters, summary


def signoff_environment():
    """Run folder, corner header, cells and supply that signoff gives a command bench."""
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def parameter_file(root, folder, header, netlist, vdd, with_transfer=False, workers=BLOCK_WORKERS, with_chop=False):
    """Block runs in folder, and the model's parameter file that they give."""
    parameters, summary = measure(root, folder, header, netlist, vdd, with_transfer, workers, with_chop)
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
