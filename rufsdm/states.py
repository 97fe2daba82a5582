"""The model against the transistors state by state, from the transistor run's state at cycle 20."""

import dataclasses
import itertools
import os

import numpy as np

from rufsdm import blocks, model

START_CYCLE = 20
# each differing decision restarts the model from the transistors' state; the count bounds the runs
MAX_SEGMENTS = 40


class StateError(ValueError):
    pass


@dataclasses.dataclass
class Trajectory:
    """Loop states by cycle: entry n - 1 belongs to cycle n.

    decisions: the decision used in phase 2 of the cycle. v1_end, v2_end: at the end of phase 2.
    v1_held, v2_held: held in the phase 1 that follows; the last cycle may have none. chop, for a
    chopped run: the chopper position in the cycle, +1 through and -1 crossed.
    """
    decisions: list
    v1_end: list
    v2_end: list
    v1_held: list
    v2_held: list
    chop: list = None

    @property
    def cycles(self):
        return len(self.decisions)


def from_updates(updates):
    """The trajectory of a model run from reset, whose update n is cycle n."""
    return Trajectory([u[0] for u in updates], [u[1] for u in updates], [u[3] for u in updates],
                      [u[2] for u in updates], [u[4] for u in updates])


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise StateError(f"{path}:{number}: expected 'name index value'")
            values.setdefault(fields[0], float(fields[2]))
    return values


def quiet_parameters(path, folder):
    """A copy of the parameter file without noise, because the transistor transient has none."""
    out = os.path.join(folder, "states.params")
    with open(path) as source, open(out, "w") as target:
        for line in source:
            if line.split()[:1] not in (["thermal"], ["flicker"]):
                target.write(line)
        target.write("thermal 0 0\nflicker 0 0\n")
    return out


def flip_error(v2, used, decided, parameters):
    """Least comparator threshold error that explains a decision the model did not take."""
    threshold = parameters.get("comparator_offset", 0.0) - 0.5 * parameters.get("comparator_hysteresis", 0.0) * used
    expected = 1 if v2 > threshold else -1
    return 0.0 if expected == decided else abs(v2 - threshold)


def compare(reference, run_model, parameters, start=START_CYCLE, max_segments=MAX_SEGMENTS):
    """Largest v1 and v2 differences at every phase end up to each differing decision.

    run_model(state, cycles) gives the model's updates from state (v1 held, v2 held, decision) over
    the next cycles, with the position that the next swap gives for a chopped reference. The first
    segment starts from the reference's state at the end of cycle start; after a differing decision
    the model restarts from the reference's state at that cycle.
    """
    last = reference.cycles
    if not 0 < start < last:
        raise StateError(f"start cycle {start} lies outside the {last} cycles of the reference")
    if reference.chop is not None and len(reference.chop) != last:
        raise StateError(f"the reference holds {len(reference.chop)} chopper positions for {last} cycles")
    v1_max = v2_max = flip_max = 0.0
    first_segment = None
    differing = segments = 0
    cycle = start
    while cycle < last and segments < max_segments:
        state = (reference.v1_held[cycle - 1], reference.v2_held[cycle - 1], reference.decisions[cycle])
        if reference.chop is not None:
            # v1 is held in the next cycle's phase 1, after its swap; the swap after that reverses it
            state += (-reference.chop[cycle],)
        updates = run_model(state, last - cycle)
        segments += 1
        for step, (used, v1_end, v1_held, v2_end, v2_held, decided) in enumerate(updates, 1):
            now = cycle + step
            if used != reference.decisions[now - 1]:
                raise StateError(f"cycle {now}: the model used a decision that the reference did not")
            v1_max = max(v1_max, abs(v1_end - reference.v1_end[now - 1]))
            v2_max = max(v2_max, abs(v2_end - reference.v2_end[now - 1]))
            if now - 1 < len(reference.v1_held):
                v1_max = max(v1_max, abs(v1_held - reference.v1_held[now - 1]))
                v2_max = max(v2_max, abs(v2_held - reference.v2_held[now - 1]))
            if now == last or decided == reference.decisions[now]:
                continue
            differing += 1
            # the comparator strobes as phase 1 starts, after v2's phase-2 step, as the model decides
            flip_max = max(flip_max, flip_error(reference.v2_held[now - 1], used, reference.decisions[now],
                                                parameters))
            break
        else:
            now = last
        if first_segment is None:
            first_segment = now - start
        cycle = now
    return {"v1_uv": v1_max * 1e6, "v2_mv": v2_max * 1e3, "flip_mv": flip_max * 1e3, "cycles": first_segment,
            "differing": differing, "segments": segments}


def loop_coefficients(reference, start=START_CYCLE):
    """a2 and b2 that the reference's own phase-2 steps of v2 show, least squares with an offset."""
    rows, steps = [], []
    for cycle in range(start + 1, reference.cycles + 1):
        rows.append([reference.v1_held[cycle - 2], -blocks.REFERENCE_V * reference.decisions[cycle - 1], 1.0])
        steps.append(reference.v2_end[cycle - 1] - reference.v2_held[cycle - 2])
    rows = np.array(rows)
    if np.linalg.cond(rows) > 1e3:
        raise StateError("the trajectory does not separate a2 from b2")
    a2, b2, _ = np.linalg.lstsq(rows, np.array(steps), rcond=None)[0]
    return float(a2), float(b2)


def model_runner(image, folder, parameters, dc_v, prefix="states"):
    runs = itertools.count(1)

    def run(state, cycles):
        return model.from_state(image, folder, f"{prefix}_{next(runs)}", parameters, state, cycles, dc_v)
    return run
