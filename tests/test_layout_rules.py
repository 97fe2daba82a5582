import klayout.db as db
import pytest

from rufsdm import layout_rules

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom):
        self.box(ACTIV, left, bottom, left + 1, bottom + 1)
        self.box(PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)
        self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)

    def save(self, folder):
        path = folder / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def spacing(drawing, layer):
    return {result.layer: result for result in layout_rules.wide_spacing(drawing.layout)}[layer]


# lu.b

@pytest.mark.parametrize("near, far", [((10, 16), (-25, -20)), ((-15, -10), (21, 26))])
def test_tie_distance_picks_the_farther_area(near, far):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, near[0], 0, near[1], 1)
    drawing.box(ACTIV, far[0], 0, far[1], 1)
    result = layout_rules.tie_distance(drawing.layout)
    assert result.distance_um == pytest.approx(25.0, abs=0.01)
    assert result.margin_um == pytest.approx(-5.0, abs=0.01)
    far_end = far[0] if far[0] < 0 else far[1]
    assert result.x_um == pytest.approx(far_end, abs=0.01)
    assert result.y_um == pytest.approx(0.5, abs=0.05)


def test_tie_distance_within_limit_from_the_reading_of_a_file(tmp_path):
    drawing = Drawing("nearblock")
    drawing.tie(0, 0)
    drawing.box(ACTIV, 10, 0, 16, 1)
    drawing.box(ACTIV, -13, 0, -10, 1)
    result = layout_rules.tie_distance(drawing.save(tmp_path), "nearblock")
    assert result.distance_um == pytest.approx(15.0, abs=0.01)
    assert result.margin_um == pytest.approx(5.0, abs=0.01)


def test_tie_distance_is_euclidean():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 12, 16, 13, 17)
    assert layout_rules.tie_distance(drawing.layout).distance_um == pytest.approx(20.0, abs=0.01)


def test_every_part_of_an_area_counts():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 2, 0, 31, 1)
    assert layout_rules.tie_distance(drawing.layout).distance_um == pytest.approx(30.0, abs=0.01)


def test_only_contacted_p_plus_outside_nwell_is_a_tie():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(ACTIV, 10, 0, 16, 1)
    drawing.box(ACTIV, 17, 0, 18, 1)
    drawing.box(PSD, 16.9, -0.1, 18.1, 1.1)
    drawing.box(NWELL, 14, 3, 20, 8)
    drawing.tie(16, 4)
    drawing.box(NWELL, 40, -5, 50, 5)
    drawing.box(ACTIV, 42, 0, 48, 1)
    assert layout_rules.tie_distance(drawing.layout).distance_um == pytest.approx(15.0, abs=0.01)


def test_no_n_plus_gives_no_figure():
    drawing = Drawing()
    drawing.tie(0, 0)
    assert layout_rules.tie_distance(drawing.layout) is None


def test_n_plus_without_a_tie_fails():
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 2, 1)
    with pytest.raises(layout_rules.LayoutRuleError, match="no substrate tie"):
        layout_rules.tie_distance(drawing.layout)


# wide-metal spacing

@pytest.mark.parametrize("right, left", [(0.20, 0.25), (0.25, 0.20)])
def test_metal1_picks_the_closer_neighbour(right, left):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.5 + right, 0, 0.7 + right, 5)
    drawing.box(METAL1, -left - 0.2, 0, -left, 5)
    result = spacing(drawing, "metal1")
    assert result.space_um == pytest.approx(0.20, abs=1e-6)
    assert result.rule_um == pytest.approx(0.22)
    assert result.margin_um == pytest.approx(-0.02, abs=1e-6)
    assert (result.x_um > 0) == (right < left)


def test_metal1_space_above_the_rule():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.75, 0, 0.95, 5)
    result = spacing(drawing, "metal1")
    assert result.space_um == pytest.approx(0.25, abs=1e-6)
    assert result.margin_um == pytest.approx(0.03, abs=1e-6)


def test_space_between_two_wide_lines():
    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 0.5, 5)
    drawing.box(METAL2, 0.72, 0, 1.22, 5)
    drawing.box(METAL2, 5, 0, 5.5, 5)
    drawing.box(METAL2, 5.75, 0, 5.95, 5)
    result = spacing(drawing, "metal2")
    assert result.space_um == pytest.approx(0.22, abs=1e-6)
    assert result.x_um == pytest.approx(0.61, abs=1e-6)


def test_run_beside_the_wide_part_only_counts():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 0.9)
    drawing.box(METAL1, 0.2, 0.9, 0.5, 5)
    drawing.box(METAL1, 0.7, 0, 0.9, 5)
    result = spacing(drawing, "metal1")
    assert result.space_um is None

    drawing.box(METAL1, 0, 0.9, 0.2, 1.2)
    assert spacing(drawing, "metal1").space_um == pytest.approx(0.2, abs=1e-6)


def test_a_narrow_line_beside_a_very_wide_one_takes_the_larger_rule():
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 12, 20)
    drawing.box(METAL3, 12.25, 0, 12.45, 20)
    drawing.box(METAL3, 12.7, 0, 24.7, 20)
    result = spacing(drawing, "metal3")
    assert (result.space_um, result.rule_um) == pytest.approx((0.25, 0.6), abs=1e-6)
    assert result.margin_um == pytest.approx(-0.35, abs=1e-6)


def test_narrow_lines_are_not_wide():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.28, 5)
    drawing.box(METAL1, 0.48, 0, 0.76, 5)
    drawing.box(METAL1, 5, 0, 5.3, 5)
    drawing.box(METAL1, 5.5, 0, 5.8, 5)
    result = spacing(drawing, "metal1")
    assert result.space_um is None
    assert result.note == "no line wider than 0.3 um"


def test_short_run_is_not_judged():
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 0.5, 5)
    drawing.box(METAL1, 0.69, 2, 0.89, 2.8)
    result = spacing(drawing, "metal1")
    assert result.space_um is None
    assert result.note.startswith("no space under 0.88 um")


def test_metal2_threshold_and_rule():
    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 0.5, 5)
    drawing.box(METAL2, 0.73, 0, 0.93, 5)
    drawing.box(METAL2, -0.5, 0, -0.3, 5)
    drawing.box(METAL1, 0, 0, 0.35, 5)
    drawing.box(METAL1, 0.57, 0, 0.77, 5)
    result = spacing(drawing, "metal2")
    assert result.space_um == pytest.approx(0.23, abs=1e-6)
    assert result.rule_um == pytest.approx(0.24)
    assert result.margin_um == pytest.approx(-0.01, abs=1e-6)
    assert spacing(drawing, "metal1").space_um == pytest.approx(0.22, abs=1e-6)

    drawing = Drawing()
    drawing.box(METAL2, 0, 0, 0.35, 5)
    drawing.box(METAL2, 0.57, 0, 0.77, 5)
    assert spacing(drawing, "metal2").note == "no line wider than 0.39 um"


@pytest.mark.parametrize("space, margin", [(0.5, -0.1), (0.7, 0.1)])
def test_very_wide_lines_take_the_larger_rule(space, margin):
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 12, 20)
    drawing.box(METAL3, 12 + space, 0, 24 + space, 20)
    result = spacing(drawing, "metal3")
    assert result.space_um == pytest.approx(space, abs=1e-6)
    assert result.rule_um == pytest.approx(0.6)
    assert result.margin_um == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("space, expected", [(0.5, (0.5, 0.6)), (0.7, (0.3, 0.24))])
def test_worst_margin_wins_over_least_space(space, expected):
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 12, 20)
    drawing.box(METAL3, 12 + space, 0, 24 + space, 20)
    drawing.box(METAL3, 0, 30, 0.5, 35)
    drawing.box(METAL3, 0.8, 30, 1.3, 35)
    result = spacing(drawing, "metal3")
    assert (result.space_um, result.rule_um) == pytest.approx(expected, abs=1e-6)


def test_very_wide_lines_with_a_short_run_take_the_smaller_rule():
    drawing = Drawing()
    drawing.box(METAL3, 0, 0, 12, 20)
    drawing.box(METAL3, 12.5, 12, 24.5, 32)
    result = spacing(drawing, "metal3")
    assert result.space_um == pytest.approx(0.5, abs=1e-6)
    assert result.rule_um == pytest.approx(0.24)


@pytest.mark.parametrize("space, margin", [(4.0, -1.0), (6.0, 1.0)])
def test_topmetal2(space, margin):
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 60)
    drawing.box(TOPMETAL2, 6 + space, 0, 12 + space, 60)
    result = spacing(drawing, "topmetal2")
    assert result.space_um == pytest.approx(space, abs=1e-6)
    assert result.rule_um == pytest.approx(5.0)
    assert result.margin_um == pytest.approx(margin, abs=1e-6)


def test_topmetal2_short_run_is_not_judged():
    drawing = Drawing()
    drawing.box(TOPMETAL2, 0, 0, 6, 40)
    drawing.box(TOPMETAL2, 10, 0, 16, 40)
    assert spacing(drawing, "topmetal2").space_um is None


# command line

def test_main_prints_figures(tmp_path, capsys):
    drawing = Drawing("switchcap1")
    drawing.tie(0, 0)
    drawing.box(ACTIV, 10, 0, 16, 1)
    drawing.box(METAL2, 0, 0, 0.5, 5)
    drawing.box(METAL2, 0.81, 0, 1.01, 5)
    assert layout_rules.main([str(drawing.save(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("switchcap1 lu_b_tie_distance_um = 15 (limit 20, margin 5) at (")
    assert "switchcap1 metal2_wide_spacing_um = 0.31 (rule 0.24, margin 0.07) at (0.655, 2.500)" in lines
    assert "switchcap1 metal1_wide_spacing_um: no line wider than 0.3 um" in lines
    assert len(lines) == 7


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    drawing = Drawing()
    drawing.tie(0, 0)
    good = drawing.save(tmp_path)
    assert layout_rules.main([str(good), str(tmp_path / "missing.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\x7f\x13garbage" * 40)
    assert layout_rules.main([str(path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_main_fails_without_a_top_cell(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.write(str(path))
    assert layout_rules.main([str(path)]) == 1
    assert "no top cell" in capsys.readouterr().err


def test_main_fails_when_a_rule_cannot_be_evaluated(tmp_path, capsys):
    drawing = Drawing("ota")
    drawing.box(ACTIV, 0, 0, 2, 1)
    assert layout_rules.main([str(drawing.save(tmp_path))]) == 1
    captured = capsys.readouterr()
    assert "no substrate tie" in captured.err
    assert "ota metal1_wide_spacing_um: no line wider than 0.3 um" in captured.out


def test_main_without_arguments_fails(capsys):
    assert layout_rules.main([]) != 0
