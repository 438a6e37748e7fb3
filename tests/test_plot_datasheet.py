import plot_datasheet
import pytest
from spicedata import DataError


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_missing_tt_fails(tmp_path):
    assert plot_datasheet.main(["plot_datasheet.py", str(tmp_path)]) == 2


def test_corners_read_where_present(tmp_path):
    write(tmp_path / "ac" / "tt" / "ac_curve.txt",
          "frequency gain phase_deg\n1e3 10 80\n1e6 100 -5\n")
    write(tmp_path / "ac" / "ff_hot" / "ac_curve.txt",
          "frequency gain phase_deg\n1e3 9 80\n1e6 95 -6\n")
    found = plot_datasheet.curves(str(tmp_path), "ac", "ac_curve.txt", ("gain", "phase_deg"))
    assert sorted(found) == ["ff_hot", "tt"]
    assert found["tt"][1] == [10.0, 100.0]


def test_garbled_curve_fails(tmp_path):
    write(tmp_path / "noise" / "tt" / "noise_curve.txt", "frequency vn_curve\n1e3 abc\n")
    with pytest.raises(DataError):
        plot_datasheet.curves(str(tmp_path), "noise", "noise_curve.txt", ("vn_curve",))
