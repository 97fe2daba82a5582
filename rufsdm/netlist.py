"""Parallel transistors of a netlist merged into one instance each, for long transient runs."""

import re

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge_parallel(text):
    """The netlist with every group of transistors that share all four nodes, model and size merged.

    A group becomes one instance with m equal to its total multiplier and the m-weighted mean of its
    junction areas and perimeters, which gives the same currents and charges, because the junctions
    scale with area and perimeter and the channel with m. A transistor whose four terminals are one
    node carries nothing and is left out. Returns the text, the transistors left out and the number
    of instances saved by merging.
    """
    lines, groups = [], None
    dropped = saved = 0
    taken = False
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword.startswith("+") and taken:
            raise NetlistError(f"continued device line: {line}")
        taken = False
        if keyword == ".subckt":
            groups = {}
        elif keyword == ".ends" and groups is not None:
            for (nodes, model, rest, _), (name, weight, sums) in groups.items():
                merged = [name, *nodes, model, *(f"{key}={value}" for key, value in rest)]
                merged += [f"{key}={sums[key] / weight:.9g}" for key in GEOMETRY if key in sums]
                if weight != 1:
                    merged.append(f"m={weight:g}")
                lines.append(" ".join(merged))
            groups = None
        elif groups is not None and len(fields) >= 6 and keyword[0] == "x" and fields[5] in MODELS:
            taken = True
            nodes, model = tuple(fields[1:5]), fields[5]
            parameters = dict(field.split("=", 1) for field in fields[6:])
            weight = number(parameters.pop("m", "1"))
            if len(set(node.lower() for node in nodes)) == 1:
                dropped += 1
                continue
            geometry = {key: number(parameters.pop(key)) * weight for key in GEOMETRY if key in parameters}
            key = (nodes, model, tuple(sorted(parameters.items())), tuple(sorted(geometry)))
            if key in groups:
                name, total, sums = groups[key]
                groups[key] = (name, total + weight, {k: sums[k] + geometry[k] for k in sums})
                saved += 1
            else:
                groups[key] = (fields[0], weight, geometry)
            continue
        lines.append(line)
    if groups is not None:
        raise NetlistError("a subcircuit has no .ends")
    return "\n".join(lines) + "\n", dropped, saved
