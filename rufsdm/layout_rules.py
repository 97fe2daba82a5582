"""LU.b tie distance and wide-metal spacing of a drawn SG13G2 layout, with their margins."""

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NWELL = (31, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)

LU_B_LIMIT_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = {
    "metal1": ((8, 0), (WideRule(0.30, 1.0, 0.22), WideRule(10.0, 10.0, 0.60))),
    "metal2": ((10, 0), (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60))),
    "metal3": ((30, 0), (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60))),
    "metal4": ((50, 0), (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60))),
    "metal5": ((67, 0), (WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.60))),
    "topmetal2": ((134, 0), (WideRule(5.0, 50.0, 5.0),)),
}

# spaces are looked for up to this multiple of the rule; a wider space is reported as none found
SEARCH_FACTOR = 4.0


class LayoutRuleError(Exception):
    pass


@dataclass(frozen=True)
class TieDistance:
    distance_um: float
    x_um: float
    y_um: float

    @property
    def margin_um(self):
        return LU_B_LIMIT_UM - self.distance_um


@dataclass(frozen=True)
class WideSpacing:
    layer: str
    space_um: float | None = None
    rule_um: float | None = None
    x_um: float | None = None
    y_um: float | None = None
    note: str = ""

    @property
    def margin_um(self):
        return None if self.space_um is None else self.space_um - self.rule_um


def read_layout(path):
    if not os.path.isfile(path):
        raise LayoutRuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutRuleError(f"{path}: unreadable ({error})") from None
    if not layout.top_cells():
        raise LayoutRuleError(f"{path}: no top cell")
    return layout


def resolve(source, cell_name=None):
    layout = source if isinstance(source, db.Layout) else read_layout(source)
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutRuleError(f"no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutRuleError(f"{len(tops)} top cells, name the one to check")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def centre_um(box, dbu):
    centre = box.center()
    return centre.x * dbu, centre.y * dbu


def tie_distance(source, cell_name=None):
    """Largest distance from any point of N+ outside NWell to the nearest substrate tie.

    Every point counts, whereas the kit's deck flags only an N+ area that lies wholly beyond the
    limit. Returns None when the cell has no N+ outside NWell.
    """
    layout, cell = resolve(source, cell_name)
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)

    # N+ is every Activ without pSD, since SG13G2 draws no nSD over it
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    if nplus.is_empty():
        return None

    pplus = (activ & psd) - nwell - region(layout, cell, PWELL_BLOCK)
    ties = pplus.overlapping(region(layout, cell, CONT))
    if ties.is_empty():
        box = nplus.bbox()
        x, y = centre_um(box, layout.dbu)
        raise LayoutRuleError(f"no substrate tie for the N+ area at ({x:.3f}, {y:.3f})")

    # grow the ties by a disc and search for the radius that just covers every N+ point
    def uncovered(radius):
        return nplus - ties.minkowski_sum(circle(radius))

    span = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    x, y = centre_um(uncovered(low).bbox(), layout.dbu)

    # the polygon disc is inscribed in the true one, so the distance errs high by under 2 nm per 20 um
    return TieDistance(high * layout.dbu, x, y)


def beside_length(edge, wide):
    return sum(part.length() for part in (db.Edges([edge]) & wide).each())


def layer_spacing(layout, cell, name):
    layer, rules = WIDE_RULES[name]
    metal = region(layout, cell, layer)
    dbu = layout.dbu
    narrowest = rules[0].width_um
    worst = None
    any_wide = False

    for rule in rules:
        half = round(rule.width_um / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        any_wide = True

        # take every space of the layer and keep those beside a wide part; a check of the layer against
        # its wide part alone misses the space between two wide lines, because their coincident edges shield it
        search = round(SEARCH_FACTOR * rule.space_um / dbu)
        run = round(rule.run_um / dbu)
        pairs = metal.space_check(search, False, db.Region.Projection, None, run + 1, None)
        for pair in pairs.interacting(wide).each():
            beside = max(beside_length(pair.first, wide), beside_length(pair.second, wide))
            if beside <= run:
                continue
            space = pair.distance() * dbu
            margin = space - rule.space_um
            if worst is None or margin < worst[0]:
                worst = (margin, space, rule.space_um, pair.bbox())

    if not any_wide:
        return WideSpacing(name, note=f"no line wider than {narrowest:g} um")
    if worst is None:
        reach = SEARCH_FACTOR * rules[0].space_um
        return WideSpacing(name, note=f"no space under {reach:g} um beside a line wider than {narrowest:g} um")
    _, space, rule_um, box = worst
    x, y = centre_um(box, dbu)
    return WideSpacing(name, space, rule_um, x, y)


def wide_spacing(source, cell_name=None):
    """Least space beside a wide line on each metal, under the rule that applies there."""
    layout, cell = resolve(source, cell_name)
    return [layer_spacing(layout, cell, name) for name in WIDE_RULES]


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def report(layout, cell):
    """Figure lines of one cell, and the reasons of any rule that could not be evaluated."""
    name = cell.name
    lines, errors = [], []

    try:
        tie = tie_distance(layout, name)
    except LayoutRuleError as error:
        errors.append(f"{name} lu_b_tie_distance_um: {error}")
    else:
        if tie is None:
            lines.append(f"{name} lu_b_tie_distance_um: no N+ area outside NWell")
        else:
            lines.append(f"{name} lu_b_tie_distance_um = {number(tie.distance_um)} "
                         f"(limit {number(LU_B_LIMIT_UM)}, margin {number(tie.margin_um)}) "
                         f"at ({tie.x_um:.3f}, {tie.y_um:.3f})")

    for spacing in wide_spacing(layout, name):
        label = f"{name} {spacing.layer}_wide_spacing_um"
        if spacing.space_um is None:
            lines.append(f"{label}: {spacing.note}")
        else:
            lines.append(f"{label} = {number(spacing.space_um)} "
                         f"(rule {number(spacing.rule_um)}, margin {number(spacing.margin_um)}) "
                         f"at ({spacing.x_um:.3f}, {spacing.y_um:.3f})")
    return lines, errors


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m rufsdm.layout_rules LAYOUT.gds ...", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            layout = read_layout(path)
        except LayoutRuleError as error:
            print(f"layout_rules: {error}", file=sys.stderr)
            status = 1
            continue
        for cell in layout.top_cells():
            lines, errors = report(layout, cell)
            for line in lines:
                print(line)
            for error in errors:
                print(f"layout_rules: {path}: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
