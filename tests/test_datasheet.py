import pytest

from rufsdm import datasheet


def write_values(path, text):
    path.write_text("row,where,value,unit,netlist\n" + text)
    return str(path)


def test_values_by_row_and_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", "sndr,tt,79.0,dB,schematic\nsndr,ss_hot,78.6,dB,schematic\n")
    values = datasheet.read_values(path)
    assert values["sndr"]["tt"][0] == 79.0
    assert values["sndr"]["ss_hot"][0] == 78.6


def test_missing_empty_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "none.csv"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "empty.csv", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "bad.csv", "sndr,tt,high,dB,schematic\n"))


def test_characteristics_put_each_corner_in_its_column(tmp_path):
    path = write_values(tmp_path / "values.csv", "gain,ff_hot,62.7,dB,layout\ngain,tt,64.0,dB,layout\n")
    table = datasheet.characteristics([("gain", "ota_ac", "Gain", "at least 50", "dB")], datasheet.read_values(path))
    row = table.splitlines()[-1].split("|")
    assert [cell.strip() for cell in row[4:8]] == ["64.00", "", "", "62.70"]


def test_mismatch_row_sits_at_its_corner(tmp_path):
    path = write_values(tmp_path / "values.csv", 'offset,"tt, sigma of 30 samples",0.386,mV,schematic\n')
    table = datasheet.characteristics([("offset", "offset", "Offset", "reported", "mV")], datasheet.read_values(path))
    row = table.splitlines()[-1].split("|")
    assert [cell.strip() for cell in row[4:8]] == ["0.386", "", "", ""]


def test_printed_figure_must_appear_once(tmp_path):
    (tmp_path / "run.log").write_text("idd_ua = 10.5\n")
    assert datasheet.printed(str(tmp_path), "idd_ua") == 10.5
    (tmp_path / "run.log").write_text("idd_ua = 10.5\nidd_ua = 11\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(str(tmp_path), "idd_ua")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.layout_table(str(tmp_path))


def test_flow_summary_needs_every_line(tmp_path):
    folder = tmp_path / "signoff" / "rufsdm" / "spec" / "decim_flow" / "tt" / "orfs"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_summary(str(tmp_path))
    folder.mkdir(parents=True)
    (folder / "summary.txt").write_text("slow: setup 1752.341 ns, hold 0.379 ns\ncells 1479, cell area 21860 um2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.flow_summary(str(tmp_path))
    (folder / "summary.txt").write_text("slow: setup 1752.341 ns, hold 0.379 ns\n"
                                        "fast: setup 1752.819 ns, hold 0.160 ns\ncells 1479, cell area 21860 um2\n")
    assert datasheet.flow_summary(str(tmp_path)).splitlines()[1] == "- fast: setup 1752.819 ns, hold 0.160 ns"


def test_noise_curve_is_in_nv_per_root_hz(tmp_path):
    lines = "".join(f"{10 ** (k / 4):.6e} 2.5e-07\n" for k in range(12))
    (tmp_path / "noise_amplifier.txt").write_text(lines)
    density = datasheet.noise_plot(str(tmp_path), str(tmp_path / "noise.png"), "test")
    assert density[0] == pytest.approx(250.0)


def test_levels_read_the_overload_level_and_the_stability_limit(tmp_path):
    (tmp_path / "levels.txt").write_text("overload_dbfs = -2\nstability_limit_dbfs = -1.5\n")
    assert datasheet.levels(str(tmp_path)) == (-2.0, -1.5)


def test_missing_or_incomplete_levels_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make model"):
        datasheet.levels(str(tmp_path))
    # the file of the earlier sweep is not read
    (tmp_path / "msa.txt").write_text("msa_dbfs = -2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.levels(str(tmp_path))
    for text in ("overload_dbfs = -2\n", "stability_limit_dbfs = -1.5\n",
                 "overload_dbfs = -2\nstability_limit_dbfs = -1.5\nstability_limit_dbfs = -1\n",
                 "overload_dbfs = low\nstability_limit_dbfs = -1.5\n"):
        (tmp_path / "levels.txt").write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.levels(str(tmp_path))


def test_stability_text_says_what_is_run_and_what_bounded_means():
    text = " ".join(datasheet.stability_text(-1.5).split())
    assert text.startswith("The stability limit is -1.5 dBFS. ")
    assert "from -6 to 0 dBFS in 0.5 dB steps" in text
    assert "seeds 7, 11 and 13" in text and "50, 250 and 900 Hz" in text
    assert "nothing clips" in text and "within their clipping levels" in text
    assert "top of the grid" in datasheet.stability_text(0.0)


def test_sndr_curve_marks_the_overload_level(tmp_path):
    (tmp_path / "sweep.csv").write_text("level_dbfs,sndr_db\n-20,60\n-3,77\n-2,75\n-1,70\n")
    assert datasheet.sweep_plot(str(tmp_path / "sweep.csv"), -2, str(tmp_path / "sndr.png"), "test") == (77, -3)
    assert (tmp_path / "sndr.png").stat().st_size > 0
    (tmp_path / "empty.csv").write_text("level_dbfs,sndr_db\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.sweep_plot(str(tmp_path / "empty.csv"), -2, str(tmp_path / "empty.png"), "test")
