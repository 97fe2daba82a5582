import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut above each metal: name, size, space, enclosure below and above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
PAD = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62, "TopMetal1": 1.64, "TopMetal2": 2.0}

UNIT = 18.2  # cap_cmim unit, 0.5 pF
PITCH = 21.0
# the cascodes' FN sources must clear the input pair's FP drains below them
CASCODE_OFFSET = 28.5


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.landings = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, kind, x, y, **params):
        device = self.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(device.cell_index(), trans))
        return device, trans

    def shapes_of(self, device, trans, layer):
        region = db.Region(device.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        return sorted((trans * box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.each())),
                      key=lambda box: box.left)

    def via(self, lower, x, y, columns=1, rows=1):
        """A cut array centred on (x, y) from metal lower to the one above, with pads on both."""
        cut, size, space, below, above = CUTS[lower]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                left = x - width / 2 + column * (size + space)
                bottom = y - height / 2 + row * (size + space)
                self.box(cut, left, bottom, left + size, bottom + size)
        upper = METALS[METALS.index(lower) + 1]
        for metal, margin in ((lower, below), (upper, above)):
            half_x = max(width / 2 + margin, PAD[metal] / 2)
            half_y = max(height / 2 + margin, PAD[metal] / 2)
            self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, lower, upper, x, y, columns=1, rows=1):
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, x, y, columns, rows)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# transistors and their gate contacts

def mos(cell, kind, x, y, w, l=0.13, gate="below"):
    """A one-finger kit transistor with its active area's lower left at (x, y), and a poly contact on the gate.

    Returns the source and drain strips and the gate pads, each a DBox on Metal1.
    """
    device, trans = cell.place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    strips = cell.shapes_of(device, trans, "Metal1")
    gates = cell.shapes_of(device, trans, "GatPoly")
    pads = []
    for poly in gates:
        middle = poly.center().x
        half = max(poly.width(), 0.3) / 2
        if gate == "below":
            top = y - 0.2
            cell.box("GatPoly", middle - half, top - 0.3, middle + half, poly.bottom)
            cell.box("Cont", middle - 0.08, top - 0.23, middle + 0.08, top - 0.07)
            pads.append(cell.box("Metal1", middle - 0.13, top - 0.28, middle + 0.13, top - 0.02))
        else:
            bottom = y + w + 0.2
            cell.box("GatPoly", middle - half, poly.top, middle + half, bottom + 0.3)
            cell.box("Cont", middle - 0.08, bottom + 0.07, middle + 0.08, bottom + 0.23)
            pads.append(cell.box("Metal1", middle - 0.13, bottom + 0.02, middle + 0.13, bottom + 0.28))
    return strips, pads


def tie(cell, kind, x, y, width, height):
    device, trans = cell.place(kind, x, y, w=f"{width}u", l=f"{height}u")
    return cell.shapes_of(device, trans, "Metal1")[0]


def land(cell, x, y):
    """A Via1 onto the track at y. One closer than 0.7 to another on that track joins it on Metal1 instead."""
    near = [other for other in cell.landings.setdefault(y, []) if abs(other - x) < 0.7]
    if near:
        cell.box("Metal1", min(x, near[0]) - 0.2, y - 0.2, max(x, near[0]) + 0.2, y + 0.2)
        return
    cell.landings[y].append(x)
    cell.via("Metal1", x, y)


def drop(cell, strip, y):
    """A vertical Metal1 strip stretched to the Metal2 track at y, and landed on it."""
    cell.box("Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
    land(cell, strip.center().x, y)


def track(cell, layer, x1, x2, y, width=0.3):
    return cell.box(layer, x1, y - width / 2, x2, y + width / 2)


# capacitor array

def unit_cap(cell, column, row):
    x, y = column * PITCH, row * PITCH
    cell.place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
    return db.DBox(x, y, x + UNIT, y + UNIT)


def switchcap1(layout):
    cell = Cell(layout, "switchcap1")
    columns, rows = 8, 6
    side = {4: "P", 3: "N", 2: "P", 1: "N"}
    width = (columns - 1) * PITCH + UNIT
    height = (rows - 1) * PITCH + UNIT

    # unit capacitors: column 1 sampling, 2 to 6 integrating, the rest dummies
    plates = {}
    for column in range(columns):
        for row in range(rows):
            plates[column, row] = unit_cap(cell, column, row)

    # dummy ring, both plates on vss
    ring = [(-0.6, -0.6, width + 0.6, UNIT + 0.6), (-0.6, height - UNIT - 0.6, width + 0.6, height + 0.6),
            (-0.6, -0.6, UNIT + 0.6, height + 0.6), (width - UNIT - 0.6, -0.6, width + 0.6, height + 0.6)]
    for box in ring:
        cell.box("Metal5", *box)
    middle = UNIT / 2
    cell.box("TopMetal1", 0.28, middle - 2, width - 0.28, middle + 2)
    cell.box("TopMetal1", 0.28, height - middle - 2, width - 0.28, height - middle + 2)
    cell.box("TopMetal1", middle - 2, 0.28, middle + 2, height - 0.28)
    cell.box("TopMetal1", width - middle - 2, 0.28, width - middle + 2, height - 0.28)
    gap = UNIT + (PITCH - UNIT) / 2
    for step in range(columns - 1):
        for y in (middle, height - middle):
            cell.box("TopVia1", step * PITCH + gap - 0.21, y - 0.21, step * PITCH + gap + 0.21, y + 0.21)
    for step in range(rows - 1):
        for x in (middle, width - middle):
            cell.box("TopVia1", x - 0.21, step * PITCH + gap - 0.21, x + 0.21, step * PITCH + gap + 0.21)

    # active rows: top plates on TopMetal1 straps, bottom plates on one Metal5 plate
    exits = {}
    for row, half in side.items():
        y = row * PITCH
        sampling, first, last = plates[1, row], plates[2, row], plates[columns - 2, row]
        cell.box("TopMetal1", first.left + 0.28, y + 7.1, last.right - 0.28, y + 11.1)
        cell.box("Metal5", first.left - 0.6, y - 0.6, last.right + 0.6, y + UNIT + 0.6)

        # top plates leave to the left on TopMetal2, over their own half only
        cell.via("TopMetal1", first.left + 2.5, y + 14, columns=2)
        cell.via("TopMetal1", sampling.left + 2.5, y + 4.5, columns=2)
        exits["VG" + half, row] = (first.left + 2.5, y + 14)
        exits["T" + half, row] = (sampling.left + 2.5, y + 4.5)

        # bottom plates leave to the right on Metal4
        cell.via("Metal4", sampling.center().x, y + 8.5, columns=4, rows=2)
        cell.via("Metal4", last.center().x, y + 12.5, columns=4, rows=2)
        exits["B" + half, row] = (sampling.center().x, y + 8.5)
        exits["OUT" + half, row] = (last.center().x, y + 12.5)

    # virtual-ground buses on TopMetal1
    buses = {"VGP": -3.6, "TP": -7.6, "TN": -11.6, "VGN": -15.6}
    spans = {}
    for net, x in buses.items():
        ends = [exits[net, row][1] for row in side if (net, row) in exits]
        spans[net] = [min(ends), max(ends)]
        for row in side:
            if (net, row) in exits:
                start, level = exits[net, row]
                cell.box("TopMetal2", x - 1, level - 1.5, start + 1, level + 1.5)
                cell.via("TopMetal1", x, level)

    # switch and output buses on Metal3, right of the ring
    right = width + 0.6
    columns_right = {"OUTP": right + 2.5, "OUTN": right + 5.0, "BP": right + 7.5, "BN": right + 10.0}
    for net, x in columns_right.items():
        ends = [exits[net, row][1] for row in side if (net, row) in exits]
        spans[net] = [min(ends), max(ends)]
        for row in side:
            if (net, row) in exits:
                start, level = exits[net, row]
                cell.box("Metal4", start, level - 0.5, x + 0.5, level + 0.5)
                cell.via("Metal3", x, level, rows=2)

    # virtual-ground switches, left of the buses
    left_x, left_y = -40.0, 51.7
    vg = switch_bank_left(cell, left_x, left_y)
    for net, y in vg["tracks"].items():
        if net in buses:
            spans[net][0] = min(spans[net][0], y - 1)
            spans[net][1] = max(spans[net][1], y + 1)
            track(cell, "Metal2", left_x, buses[net] + 0.3, y)
            cell.stack("Metal2", "TopMetal1", buses[net], y)
    for net, x in buses.items():
        low, high = spans[net]
        cell.box("TopMetal1", x - 1, low - 1, x + 1, high + 1)
        cell.label("TopMetal1", net, x, (low + high) / 2)

    # input and reference switches, right of the buses
    bank_x, bank_y = right + 14.0, 36.0
    gates = [
        (4, "PHI1", 8, "PHI1B", "INP", "BP"),
        (1, "DACP", 4, "DACPB", "REFP", "BP"),
        (4, "DACN", 1, "DACNB", "REFN", "BP"),
        (4, "DACP", 1, "DACPB", "REFN", "BN"),
        (1, "DACN", 4, "DACNB", "REFP", "BN"),
        (4, "PHI1", 8, "PHI1B", "INN", "BN"),
    ]
    nets = ["BP", "BN", "INP", "INN", "REFP", "REFN"]
    ports = {"INP", "INN", "REFP", "REFN", "PHI1", "PHI1B", "DACP", "DACPB", "DACN", "DACNB"}
    bank = transmission_gates(cell, bank_x, bank_y, gates, nets, ports)
    for net in ("BP", "BN"):
        y = bank["tracks"][net]
        spans[net][0] = min(spans[net][0], y - 1)
        track(cell, "Metal2", columns_right[net] - 0.3, bank_x + 0.3, y)
        cell.via("Metal2", columns_right[net], y)
    for net, x in columns_right.items():
        low, high = spans[net]
        cell.box("Metal3", x - 0.5, low - 0.6, x + 0.5, high + 0.6)
        cell.label("Metal3", net, x, (low + high) / 2)

    # vss: both banks' substrate ties to the dummy ring
    for x, y, ring_x in ((vg["vss"][0], vg["vss"][1], middle), (bank["vss"][0], bank["vss"][1], width - middle)):
        cell.stack("Metal1", "Metal4", x, y)
        cell.box("Metal4", min(x, ring_x) - 0.3, y - 0.3, max(x, ring_x) + 0.3, y + 0.3)
        cell.via("Metal4", ring_x, y, columns=2, rows=2)
    return cell


def switch_bank_left(cell, x0, y0):
    """Four NMOS virtual-ground switches over a substrate tie, gates on the side away from the caps."""
    devices = [("PHI2E", "VGP", "TP"), ("PHI1E", "VCMI", "TP"), ("PHI1E", "VCMI", "TN"), ("PHI2E", "VGN", "TN")]
    gates = {"PHI1E": y0 + 1.2, "PHI2E": y0 + 1.9}
    bottom = y0 + 3.6
    nets = ["VGP", "TP", "VCMI", "TN", "VGN"]
    tracks = {net: bottom + 2 + 0.8 + 0.9 * n for n, net in enumerate(nets)}
    width = 2.5 * len(devices) + 1.0
    vss = tie(cell, "ptap1", x0, y0, width, 0.6)
    for net, y in gates.items():
        track(cell, "Metal2", x0, x0 + width, y)
        cell.label("Metal2", net, x0 + 0.3, y)
    for net, y in tracks.items():
        track(cell, "Metal2", x0, x0 + width, y)
    cell.label("Metal2", "VCMI", x0 + 0.3, tracks["VCMI"])
    for n, (gate, source, drain) in enumerate(devices):
        (left, right), pads = mos(cell, "nmos", x0 + 1.0 + 2.5 * n, bottom, 2.0)
        for pad in pads:
            cell.box("Metal1", pad.left + 0.05, gates[gate], pad.right - 0.05, pad.top)
            cell.via("Metal1", pad.center().x, gates[gate])
        drop(cell, left, tracks[source])
        drop(cell, right, tracks[drain])
    return {"tracks": tracks, "vss": (x0 + width - 0.6, vss.center().y)}


def transmission_gates(cell, x0, y0, gates, nets, labelled):
    """Transmission gates side by side: NMOS row, the shared signal tracks, PMOS row in one NWell.

    gates holds (nmos width, nmos gate, pmos width, pmos gate, one side, other side).
    """
    pitch = 3.0
    width = pitch * len(gates) + 1.0
    n_names = list(dict.fromkeys(gate[1] for gate in gates))
    p_names = list(dict.fromkeys(gate[3] for gate in gates))
    n_gates = {net: y0 + 1.2 + 0.7 * n for n, net in enumerate(n_names)}
    n_bottom = y0 + 1.2 + 0.7 * len(n_names) + 0.3
    tracks = {net: n_bottom + max(gate[0] for gate in gates) + 0.8 + 0.7 * n for n, net in enumerate(nets)}
    p_bottom = tracks[nets[-1]] + 1.4
    p_top = p_bottom + max(gate[2] for gate in gates)
    p_gates = {net: p_top + 1.2 + 0.7 * n for n, net in enumerate(p_names)}
    well_top = p_gates[p_names[-1]] + 2.2

    vss = tie(cell, "ptap1", x0, y0, width, 0.6)
    cell.box("NWell", x0 - 0.5, p_bottom - 1.0, x0 + width + 0.5, well_top)
    vdd = tie(cell, "ntap1", x0, well_top - 1.5, width, 1.0)
    cell.label("Metal1", "VDD", vdd.center().x, vdd.center().y)
    cell.label("Metal1", "VSS", vss.center().x, vss.center().y)
    for net, y in {**n_gates, **p_gates, **tracks}.items():
        track(cell, "Metal2", x0, x0 + width, y)
        if net in labelled:
            cell.label("Metal2", net, x0 + width - 0.3, y)

    for n, (n_width, n_gate, p_width, p_gate, source, drain) in enumerate(gates):
        x = x0 + 1.0 + pitch * n
        (n_left, n_right), n_pads = mos(cell, "nmos", x, n_bottom, n_width)
        (p_left, p_right), p_pads = mos(cell, "pmos", x, p_bottom, p_width, gate="above")
        for pad in n_pads:
            cell.box("Metal1", pad.left + 0.05, n_gates[n_gate], pad.right - 0.05, pad.top)
            cell.via("Metal1", pad.center().x, n_gates[n_gate])
        for pad in p_pads:
            cell.box("Metal1", pad.left + 0.05, pad.bottom, pad.right - 0.05, p_gates[p_gate])
            cell.via("Metal1", pad.center().x, p_gates[p_gate])
        for lower, upper, net in ((n_left, p_left, source), (n_right, p_right, drain)):
            cell.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
            cell.via("Metal1", lower.center().x, tracks[net])
    return {"tracks": tracks, "vss": (x0 + 0.6, vss.center().y), "vdd": (x0 + 0.6, vdd.center().y),
            "width": width, "top": well_top}


# amplifier

def finger_row(cell, kind, x, y, fingers, below, above, reach, gap=0.6):
    """One-finger devices left to right, active areas from y up. Each terminal drops to its net's track.

    fingers holds (width, length, drain, gate, source); the gate contact faces the channel of its net.
    reach collects the x of every via on each track. Returns (x, finger, source strip) for each device.
    """
    tracks = {**above, **below}
    placed = []
    for finger in fingers:
        width, length, drain, gate, source = finger
        (left, right), pads = mos(cell, kind, x, y, width, length, "below" if gate in below else "above")
        if drain == gate == source:
            # a dummy: one bar joins its terminals, to avoid notches between three via pads
            level = tracks[gate]
            edge = y + width if level > y else y
            cell.box("Metal1", left.left, min(edge, level - 0.2), right.right, max(edge, level + 0.2))
            land(cell, pads[0].center().x, level)
            reach.setdefault((gate, level), []).append(pads[0].center().x)
            placed.append((x, finger, left))
            x += length + 0.68 + gap
            continue
        for strip, net in ((left, source), (right, drain)):
            drop(cell, strip, tracks[net])
            reach.setdefault((net, tracks[net]), []).append(strip.center().x)
        for pad in pads:
            cell.box("Metal1", pad.left + 0.05, min(pad.bottom, tracks[gate]), pad.right - 0.05, max(pad.top, tracks[gate]))
            land(cell, pad.center().x, tracks[gate])
            reach.setdefault((gate, tracks[gate]), []).append(pad.center().x)
        placed.append((x, finger, left))
        x += length + 0.68 + gap
    return placed


def row_width(fingers, gap=0.6):
    return sum(finger[1] + 0.68 + gap for finger in fingers) - gap


def channel(nets, bottom, pitch=0.7):
    return {net: bottom + pitch * n for n, net in enumerate(nets)}


def link(cell, x, low, high, reach, net):
    """A Metal3 riser at x joining the Metal2 tracks of one net at heights low and high."""
    cell.box("Metal3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    for y in (low, high):
        cell.via("Metal2", x, y)
        reach.setdefault((net, y), []).append(x)


def mim(cell, x, y, size):
    """A cap_cmim with both plates brought out to Metal3: the top plate at the left, the bottom at the right."""
    cell.place("cmim", x, y, w=f"{size}u", l=f"{size}u")
    middle = y + size / 2
    cell.box("TopMetal1", x - 3.0, middle - 0.82, x + 1.0, middle + 0.82)
    cell.via("Metal5", x - 2.2, middle)
    cell.stack("Metal3", "Metal5", x - 2.2, middle)
    cell.box("Metal5", x + size, middle - 0.5, x + size + 2.2, middle + 0.5)
    cell.stack("Metal3", "Metal5", x + size + 1.8, middle)
    return (x - 2.2, middle), (x + size + 1.8, middle)


def ota(layout):
    cell = Cell(layout, "ota")

    # fingers: (width, length, drain, gate, source)
    m1, m2 = (10, 1, "FN", "INP", "TAIL"), (10, 1, "FP", "INN", "TAIL")
    pair_dummy = (10, 1, "TAIL", "TAIL", "TAIL")
    pair = [pair_dummy] + [m1, m2, m2, m1] * 8 + [pair_dummy]

    mn1, mn2 = (4, 8, "FN", "VBN", "VSS"), (4, 8, "FP", "VBN", "VSS")
    mn3, mn4 = (4, 8, "FN", "CMC", "VSS"), (4, 8, "FP", "CMC", "VSS")
    n_dummy = (4, 8, "VSS", "VSS", "VSS")
    n_bias = [(4, 8, "VBN", "VBN", "VSS"), (4, 8, "VBN", "VBN", "VSS"), (4, 8, "VCP", "VBN", "VSS")]
    sinks_left = [n_dummy, mn1, mn2, mn1, mn2, mn1, mn3, mn4]
    sinks_right = [mn4, mn3, mn2, mn1, mn2, mn1, mn2, n_dummy]
    mc1, mc2 = (5, 2, "OUTN", "VCN", "FN"), (5, 2, "OUTP", "VCN", "FP")
    cascodes = [mc1, mc2, mc2, mc1, (5, 2, "VCN", "VCN", "XN"), (0.5, 4, "XN", "VCN", "VSS")]

    mp3, mp4 = (10, 1, "OUTN", "VCP", "SN"), (10, 1, "OUTP", "VCP", "SP")
    p_cascodes = [(0.6, 4, "XP", "VCP", "VDD"), (10, 1, "VCP", "VCP", "XP"), mp3, mp4, mp4, mp3]
    mp1, mp2 = (10, 8, "SN", "IBIAS", "VDD"), (10, 8, "SP", "IBIAS", "VDD")
    p_dummy = (10, 8, "VDD", "VDD", "VDD")
    sources = [p_dummy, mp1, mp2, mp2, mp1, p_dummy]
    p_bias = [(20, 8, "TAIL", "IBIAS", "VDD")] * 5 + [(20, 8, "IBIAS", "IBIAS", "VDD"), (20, 8, "VBN", "IBIAS", "VDD"),
                                                    (10, 8, "VCN", "IBIAS", "VDD")]
    p_row = p_cascodes + sources + p_bias

    # channels, bottom to top
    inputs = channel(["INP", "INN"], 2.0)
    pair_y = 4.0
    folding = channel(["TAIL", "FN", "FP", "SHIELD", "VBN", "CMC", "XN"], pair_y + 10 + 0.8, pitch=1.0)
    n_y = folding["XN"] + 1.0
    middle = channel(["VSS", "VCN", "OUTN", "OUTP", "VCP"], n_y + 5 + 0.9)
    p_y = middle["VCP"] + 2.6
    upper = channel(["SN", "SP", "XP", "IBIAS", "TAIL", "VBN", "VCN"], p_y + 20 + 0.9)
    well_top = upper["VCN"] + 2.3
    channels = (inputs, folding, middle, upper)

    # rows: the input pair between the halves of the folding sinks, its cascodes above it
    reach = {}
    pair_x = row_width(n_bias + sinks_left) + 1.2
    cascode_x = pair_x + CASCODE_OFFSET
    right_x = pair_x + row_width(pair) + 1.2
    n_placed = finger_row(cell, "nmos", 0.0, n_y, n_bias + sinks_left, folding, middle, reach)
    n_placed += finger_row(cell, "nmos", right_x, n_y, sinks_right, folding, middle, reach)
    finger_row(cell, "nmos", cascode_x, n_y, cascodes, folding, middle, reach)
    p_placed = finger_row(cell, "pmos", 0.0, p_y, p_row, middle, {**upper, "VDD": well_top - 1.0}, reach)
    finger_row(cell, "pmos", pair_x, pair_y, pair, inputs, folding, reach)
    right = max(right_x + row_width(sinks_right), row_width(p_row))

    # wells, implant and ties
    cell.box("NWell", pair_x - 1.0, -0.5, pair_x + row_width(pair) + 1.0, pair_y + 10 + 0.6)
    cell.box("pSD", pair_x - 0.18, pair_y - 0.3, pair_x + row_width(pair) + 0.18, pair_y + 10 + 0.3)
    tail = tie(cell, "ntap1", pair_x, 0.0, row_width(pair), 1.0)
    cell.via("Metal1", tail.left + 0.3, tail.center().y)
    cell.box("Metal2", tail.left + 0.1, tail.center().y - 0.2, tail.left + 0.5, folding["TAIL"])
    reach.setdefault(("TAIL", folding["TAIL"]), []).append(tail.left + 0.3)
    cell.box("NWell", -3.2, p_y - 2.0, row_width(p_row) + 1.0, well_top)
    cell.box("pSD", -0.18, p_y - 0.3, row_width(p_row) + 0.18, p_y + 20 + 0.3)
    vdd = tie(cell, "ntap1", -2.6, well_top - 1.5, row_width(p_row) + 2.6, 1.0)
    side = tie(cell, "ntap1", -2.6, p_y, 1.0, 10.0)
    cell.box("Metal1", side.left, side.top, side.right, vdd.bottom + 0.1)
    cell.label("Metal1", "VDD", vdd.center().x, vdd.center().y)
    for x, (width, length, drain, gate, source), strip in n_placed:
        if source == "VSS" and gate in folding:
            tap = tie(cell, "ptap1", x + 0.6, n_y + width + 0.5, length - 0.8, 0.6)
            cell.box("Metal1", strip.left, tap.bottom, tap.left + 0.1, tap.top)
    for x, (width, length, drain, gate, source), strip in p_placed:
        if source == "VDD" and gate in upper and length > 4:
            tap = tie(cell, "ntap1", x + 0.6, p_y - 1.5, length - 0.8, 1.0)
            cell.box("Metal1", strip.left, tap.bottom, tap.left + 0.1, strip.bottom)
    for x in (cascode_x - 2.0, cascode_x + row_width(cascodes) + 1.0):
        tap = tie(cell, "ptap1", x, n_y, 1.0, 4.0)
        drop(cell, tap, middle["VSS"])
        reach.setdefault(("VSS", middle["VSS"]), []).append(tap.center().x)
    cell.label("Metal1", "VSS", n_placed[0][2].center().x, middle["VSS"])

    # risers between channels; tail tracks on both sides give the folding nodes the same neighbours
    link(cell, pair_x + 0.6, folding["TAIL"], upper["TAIL"], reach, "TAIL")
    cell.via("Metal2", pair_x + 0.6, folding["SHIELD"])
    xs = reach[("FN", folding["FN"])] + reach[("FP", folding["FP"])]
    for level in (folding["TAIL"], folding["SHIELD"]):
        track(cell, "Metal2", min(xs) - 0.3, max(xs) + 0.3, level)
    link(cell, row_width(n_bias) - 1.0, folding["VBN"], upper["VBN"], reach, "VBN")
    link(cell, cascode_x + row_width(cascodes) + 2.0, middle["VCN"], upper["VCN"], reach, "VCN")

    # common-mode feedback: switches, then the sense and refresh capacitors above them
    gates = [
        (0.5, "PHI1", 0.5, "PHI1B", "VCMO", "RTP"),
        (0.5, "PHI1", 0.5, "PHI1B", "VBN", "RBP"),
        (0.5, "PHI2", 0.5, "PHI2B", "OUTP", "RTP"),
        (0.5, "PHI2", 0.5, "PHI2B", "CMC", "RBP"),
        (0.5, "PHI2", 0.5, "PHI2B", "CMC", "RBN"),
        (0.5, "PHI2", 0.5, "PHI2B", "OUTN", "RTN"),
        (0.5, "PHI1", 0.5, "PHI1B", "VBN", "RBN"),
        (0.5, "PHI1", 0.5, "PHI1B", "VCMO", "RTN"),
    ]
    nets = ["VCMO", "VBN", "OUTP", "OUTN", "CMC", "RTP", "RBP", "RTN", "RBN"]
    bank_x, bank_y = right + 6.0, 0.0
    bank = transmission_gates(cell, bank_x, bank_y, gates, nets, {"VCMO", "PHI1", "PHI1B", "PHI2", "PHI2B"})
    bank_tracks = bank["tracks"]
    for n, (net, tracks) in enumerate((("OUTP", middle), ("OUTN", middle), ("CMC", folding), ("VBN", folding))):
        x = right + 1.2 + 1.0 * n
        link(cell, x, min(tracks[net], bank_tracks[net]), max(tracks[net], bank_tracks[net]), reach, net)
        track(cell, "Metal2", x - 0.3, bank_x + 0.3, bank_tracks[net])
    caps_y = bank["top"] + 1.5
    terminals = {}
    caps = [("OUTP", "CMC", 12.8, bank_x + 5.0, caps_y), ("OUTN", "CMC", 12.8, bank_x + 30.2, caps_y),
            ("RTP", "RBP", 19.2, bank_x + 3.0, caps_y + 15.8), ("RTN", "RBN", 19.2, bank_x + 28.2, caps_y + 15.8)]
    for net_top, net_bottom, size, x, y in caps:
        top, bottom = mim(cell, x, y, size)
        terminals.setdefault(net_top, []).append(top)
        terminals.setdefault(net_bottom, []).append(bottom)
    for net, points in terminals.items():
        for x, y in points:
            cell.box("Metal3", x - 0.2, bank_tracks[net] - 0.2, x + 0.2, y)
            cell.via("Metal2", x, bank_tracks[net])
            lowest, highest = min(x, bank_x), max(x, bank_x + bank["width"])
            track(cell, "Metal2", lowest - 0.3, highest, bank_tracks[net])

    # supplies of the switches
    x, y = bank["vss"]
    cell.stack("Metal1", "Metal3", x, y)
    cell.box("Metal3", right + 5.2 - 0.2, y - 0.2, x, y + 0.2)
    link(cell, right + 5.2, y, middle["VSS"], reach, "VSS")
    # vdd lands between the capacitor risers
    x, y = bank_x + 10.0, bank["vdd"][1]
    cell.stack("Metal1", "Metal4", x, y)
    cell.stack("Metal1", "Metal4", vdd.right - 0.4, vdd.center().y)
    cell.box("Metal4", vdd.right - 0.6, y - 0.2, vdd.right - 0.2, vdd.center().y)
    cell.box("Metal4", vdd.right - 0.6, y - 0.2, x, y + 0.2)

    # tracks from their first via to their last
    for tracks in channels:
        for net, y in tracks.items():
            xs = reach.get((net, y))
            if xs:
                track(cell, "Metal2", min(xs) - 0.3, max(xs) + 0.3, y)
    for net, tracks in (("INP", inputs), ("INN", inputs), ("OUTP", middle), ("OUTN", middle), ("CMC", folding), ("IBIAS", upper)):
        cell.label("Metal2", net, min(reach[net, tracks[net]]), tracks[net])
    return cell


def draw(name):
    path = os.path.join("build", "layout", name + ".gds")
    if os.path.exists(path):
        os.remove(path)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = {"switchcap1": switchcap1, "ota": ota}[name](layout)
    cell.write(path)


for name in (globals().get("cells") or "switchcap1,ota").split(","):
    draw(name)
