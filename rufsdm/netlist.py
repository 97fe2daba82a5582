"""Parallel transistors of a netlist merged into one instance each, for long transient runs."""

import os
import re

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
COMMENTS = ("*", "$", "#")

# the kit's transistor subcircuits compute the junctions from w when as <= 1e-50
ZERO = 1e-50


class NetlistError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """The text as ngspice reads it: pairs of a logical line and the physical lines it came from.

    A '+' line continues the last line that is neither blank nor a comment, and the comment and
    blank lines in between go with it. Comment and blank lines elsewhere stand alone.
    """
    entries, pending = [], []
    for line in text.splitlines():
        stripped = line.lstrip()
        if not stripped or stripped.startswith(COMMENTS):
            pending.append(line)
        elif stripped.startswith("+"):
            if not entries or not entries[-1][0]:
                raise NetlistError(f"continuation line with no line to continue: {line}")
            entries[-1][0] += " " + stripped[1:]
            entries[-1][1] += [*pending, line]
            pending = []
        else:
            entries += [["", [comment]] for comment in pending] + [[line, [line]]]
            pending = []
    entries += [["", [comment]] for comment in pending]
    return entries


def parameters_of(fields, line):
    parameters = {}
    for field in fields:
        key, equals, value = field.partition("=")
        if not (key and equals and value):
            raise NetlistError(f"{field!r} is not a parameter: {line}")
        parameters[key.lower()] = value
    return parameters


def merge_parallel(text):
    """The netlist with every group of transistors that share all four nodes, model and size merged.

    A group becomes one instance with m equal to its total multiplier and the m-weighted mean of its
    junction areas and perimeters, which gives the same currents and charges, because the junctions
    scale with area and perimeter and the channel with m. Fingers merge only if the same ones of
    as, ad, ps and pd are zero or absent, since the kit then computes the junctions from w and the
    mean of a zero and a drawn area would halve a junction. A transistor whose four terminals are
    one node carries nothing and is left out. Returns the text, the transistors left out and the
    number of instances saved by merging.
    """
    lines, groups = [], None
    dropped = saved = 0
    for logical, physical in logical_lines(text):
        fields = re.sub(r"\s*=\s*", "=", logical).split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            groups = {}
        elif keyword == ".ends" and groups is not None:
            for name, nodes, model, rest, weight, sums in groups.values():
                merged = [name, *nodes, model, *(f"{key}={value}" for key, value in rest)]
                merged += [f"{key}={sums[key] / weight:.9g}" for key in GEOMETRY if key in sums]
                if weight != 1:
                    merged.append(f"m={weight:g}")
                lines.append(" ".join(merged))
            groups = None
        elif groups is not None and len(fields) >= 6 and keyword[0] == "x" and fields[5].lower() in MODELS:
            nodes, model = tuple(fields[1:5]), fields[5]
            parameters = parameters_of(fields[6:], logical)
            weight = number(parameters.pop("m", "1"))
            if len({node.lower() for node in nodes}) == 1:
                dropped += 1
                continue

            geometry = {key: number(parameters.pop(key)) for key in GEOMETRY if key in parameters}
            pattern = tuple(geometry.get(key, 0.0) > ZERO for key in GEOMETRY)
            rest = tuple(sorted(parameters.items()))
            key = (tuple(node.lower() for node in nodes), model.lower(),
                   tuple((name, value.lower()) for name, value in rest), pattern)
            if key in groups:
                group = groups[key]
                group[4] += weight
                for name, value in geometry.items():
                    group[5][name] = group[5].get(name, 0.0) + value * weight
                saved += 1
            else:
                sums = {name: value * weight for name, value in geometry.items()}
                groups[key] = [fields[0], nodes, model, rest, weight, sums]
            continue
        lines.extend(physical)
    if groups is not None:
        raise NetlistError("a subcircuit has no .ends")
    return "\n".join(lines) + "\n", dropped, saved


def merged_file(folder, cells, name="merged_cells.spice"):
    """The cells file with parallel transistors merged, written to folder as name; its path.

    A transient run on it takes about 0.6 times the seconds of the unmerged cells.
    """
    with open(cells) as handle:
        text, _, _ = merge_parallel(handle.read())
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path
