import math

import numpy
import pytest

import model_records as records

POINT = """dc_ff = 2.000000
code = 49
level_ff = 2.033300
vfilt_mv = -2.930000
transfer_tb.sv:67: $finish called
"""


def test_point_known():
    found = records.point_figures(POINT)
    assert found == {"dc_ff": 2.0, "code": 49, "level_ff": 2.0333, "vfilt_mv": -2.93}


def test_point_garbled_and_missing():
    with pytest.raises(records.RecordError, match="not a number"):
        records.point_figures(POINT.replace("-2.930000", "-2.9.3"))
    with pytest.raises(records.RecordError, match="vfilt_mv"):
        records.point_figures("dc_ff = 1\ncode = 2\nlevel_ff = 1.1\n")
    with pytest.raises(records.RecordError, match="twice"):
        records.point_figures(POINT + "code = 50\n")
    with pytest.raises(records.RecordError, match="finite"):
        records.point_figures(POINT.replace("-2.930000", "nan"))


def points(pairs, slope=88.0):
    return [{"dc_ff": dc, "code": code, "level_ff": level, "vfilt_mv": slope * (dc - level)}
            for dc, code, level in pairs]


def test_transfer_slope_sign_and_deviation():
    data = points([(-0.1, 31, -0.06), (0.0, 32, 0.05), (0.1, 33, 0.16)])
    data[1]["vfilt_mv"] += 0.88
    rows, slope, worst = records.transfer_table(data)
    assert slope == pytest.approx(88.0 + 0.88 * -0.05 / (0.04 ** 2 + 0.05 ** 2 + 0.06 ** 2), rel=1e-9)
    assert rows[1][2] == pytest.approx(-0.05)
    assert worst == max(abs(row[4]) for row in rows)
    assert not any(row[5] for row in rows)
    negative = records.transfer_table(points([(-0.1, 31, -0.06), (0.1, 33, 0.16)], slope=-50.0))
    assert negative[1] == pytest.approx(-50.0)


def test_transfer_misses():
    rows, _, _ = records.transfer_table(points([(0.0, 32, 0.0), (0.3, 31, 0.15), (0.4, 33, 0.26)]))
    assert rows[1][5] == "residual, code falls"
    assert rows[2][5] == "residual"
    assert rows[0][5] == ""


def test_transfer_degenerate():
    with pytest.raises(records.RecordError):
        records.transfer_table(points([(0.0, 32, 0.0)]))
    with pytest.raises(records.RecordError):
        records.transfer_table(points([(0.0, 32, 0.0), (0.1, 33, 0.1)]))


def test_density_of_white_noise():
    sample = 250e-9
    rng = numpy.random.default_rng(1)
    count = 8 * records.SPECTRUM_SEGMENT + int(records.SPECTRUM_SKIP / sample)
    sigma = 2.0
    value = rng.normal(0, sigma, count)
    time = numpy.arange(count) * sample
    freq, level = records.density(time, value, sample)
    expected = sigma * math.sqrt(2 * sample)
    assert numpy.mean(level[10:-10]) == pytest.approx(expected, rel=0.05)
    assert freq[1] == pytest.approx(1 / (records.SPECTRUM_SEGMENT * sample))


def test_density_short_record():
    with pytest.raises(records.RecordError, match="short"):
        records.density([0.0, 1.0], [0.0, 1.0], 250e-9)


def test_read_record(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time vfilt vdda\n5.0 1.0 2.0\n15.0 1.5 2.5\n")
    time, value = records.read_record(str(path))
    assert time == pytest.approx([5e-9, 15e-9]) and value == [1.0, 1.5]
    path.write_text("t v\n1 2\n")
    with pytest.raises(records.RecordError):
        records.read_record(str(path))
    with pytest.raises(OSError):
        records.read_record(str(tmp_path / "none.txt"))
