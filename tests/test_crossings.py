import pytest

from rufsdm import crossings


def write(path, text):
    path.write_text(text)
    return path


def test_config_has_every_crossing_with_its_passives():
    text = crossings.config_text()
    assert text.count("[[corner]]") == 6
    block = text.split('name = "ss_passives_fast"')[1].split("[[corner]]")[0]
    assert 'process = "ss"' in block and "vdd = 1.08" in block and 'res = "bcs"' in block
    block = text.split('name = "ff_passives_slow"')[1].split("[[corner]]")[0]
    assert 'process = "ff"' in block and "temp = -20" in block and 'cap = "wcs"' in block
    block = text.split('name = "tt_hot_high"')[1]
    assert "res" not in block


def test_table_places_each_value_under_its_crossing(tmp_path):
    path = write(tmp_path / "values.csv",
                 "row,where,value,unit,netlist\n"
                 "ota_dc_gain,ff_hot_low,61.5,dB,schematic\n"
                 "ota_dc_gain,ss_cold_high,66.25,dB,schematic\n")
    table = crossings.read_values(path)
    assert table["ota_dc_gain"]["ss_cold_high"] == (66.25, "dB")
    text = crossings.rst_table(table)
    cells = text.split("* - ota_dc_gain (dB)")[1].split("\n")[1:7]
    assert cells[0].strip() == "- 61.5"
    assert cells[1].strip() == "- 66.25"
    assert cells[2].strip() == "- not run"


def test_unknown_crossing_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nota_dc_gain,tt,61.5,dB,schematic\n")
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_values(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nota_dc_gain,ff_hot_low,abc,dB,schematic\n")
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_values(path)


def test_missing_columns_and_empty_file_fail(tmp_path):
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_values(write(tmp_path / "a.csv", "name,value\nx,1\n"))
    with pytest.raises(crossings.CrossingDataError):
        crossings.read_values(write(tmp_path / "b.csv", "row,where,value,unit,netlist\n"))


def test_missing_file_fails(tmp_path):
    assert crossings.main(["table", str(tmp_path / "none.csv")]) == 1
