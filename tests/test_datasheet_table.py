import datasheet_table
import pytest


def test_values_grouped_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,tt,40.1,dB,schematic\n"
                    "offset,\"tt, 3sigma of 30 samples\",-2.5,mV,schematic\n"
                    "offset,\"tt, 3sigma of 30 samples\",2.9,mV,schematic\n")
    values = datasheet_table.read_values(str(path))
    row = {"name": "offset", "figure": "offset.vos_mv", "min": -10, "max": 10, "samples": 30, "statistic": "3sigma"}
    assert datasheet_table.cells(row, values["offset"]) == ["-2.5 .. 2.9 (3sigma, 30 samples)", "", ""]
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


def test_readme_block_replaced(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n" + datasheet_table.BEGIN + "\nold\n" + datasheet_table.END + "\n\nafter\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\ngain,tt,40.1\ngain,ss_cold,40.6\ngain,ff_hot,39.5\n")
    out = tmp_path / "results.rst"
    assert datasheet_table.main(["datasheet_table.py", str(values), "run", str(out), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "\nold\n" not in text and text.endswith("\n\nafter\n")
    line = [row for row in text.splitlines() if row.startswith("| gain:")][0]
    assert "| 38.5 to 41.5 | dB | 40.1 | 40.6 | 39.5 |" in line
    assert "gain" in out.read_text()
    assert "Figures of run." in text
    supply = [row for row in text.splitlines() if row.startswith("| supply:")][0]
    assert "| not measured | .. | .. |" in supply


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n" + datasheet_table.END + "\n" + datasheet_table.BEGIN + "\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\ngain,tt,40.1\n")
    assert datasheet_table.main(["datasheet_table.py", str(values), "run", str(tmp_path / "r.rst"),
                                 "--readme", str(readme)]) == 2


def test_rows_at_crossings_name_their_points(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nspan,ff_hot temp=-20,2.775\n"
                    "tail,ss_cold temp=-20,1.005\ntail,ss_cold temp=85,1.003\n"
                    "start,tt temp=-20 vdd=1.08,1.0\nstart,tt temp=85 vdd=1.32,0.98\n")
    values = datasheet_table.read_values(str(path))
    span = {"name": "span", "figure": "trim.span_pos_ff", "corners": ["ff_hot"]}
    assert datasheet_table.cells(span, values["span"]) == ["", "", "2.775 at temp=-20"]
    tail = {"name": "tail", "figure": "headroom.tail_main", "corners": ["ss_cold"]}
    assert datasheet_table.cells(tail, values["tail"]) == ["", "1.003 .. 1.005 over 2 points of temp", ""]
    start = {"name": "start", "figure": "startup.startup_ratio"}
    assert datasheet_table.cells(start, values["start"])[0] == "0.98 .. 1 over 2 points of temp, vdd"
