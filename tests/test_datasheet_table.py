import datasheet_table
import pytest


def test_values_grouped_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,40.1,dB,schematic\n"
                    "offset,\"tt, 3sigma of 30 samples\",-2.5,mV,schematic\n"
                    "offset,\"tt, 3sigma of 30 samples\",2.9,mV,schematic\n")
    values = datasheet_table.read_values(str(path))
    row = {"name": "offset", "figure": "offset.vos_mv", "min": -10, "max": 10, "samples": 30, "statistic": "3sigma"}
    assert datasheet_table.cells(row, values["offset"])[0] == "-2.5 .. 2.9 (3sigma, 30 samples)"
    gain = {"name": "gain", "figure": "ac.gain_db"}
    assert datasheet_table.cells(gain, values["gain"]) == ["40.1", "not measured", "not measured"]


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain,tt,abc\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(str(path))


def test_missing_file_fails(tmp_path):
    assert datasheet_table.main(["datasheet_table.py", str(tmp_path / "none.csv"), "x"]) == 2


def test_limits_read_from_the_configuration():
    names = [row["name"] for row in datasheet_table.spec_rows()]
    assert "gain" in names and "pedestal_sum_hold" in names
