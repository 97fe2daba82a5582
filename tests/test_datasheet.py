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


def test_printed_figure_must_appear_once(tmp_path):
    (tmp_path / "run.log").write_text("idd_ua = 10.5\n")
    assert datasheet.printed(str(tmp_path), "idd_ua") == 10.5
    (tmp_path / "run.log").write_text("idd_ua = 10.5\nidd_ua = 11\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(str(tmp_path), "idd_ua")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.layout_table(str(tmp_path))
