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


def test_step_records_difference(tmp_path):
    import numpy
    import model_bench
    step_at = model_bench.STEP_AT
    time = numpy.arange(0, model_bench.STOP + 0.5e-6, 10e-9)
    drift = lambda t: -0.002 + 1e-3 * t / model_bench.STOP
    write(tmp_path / "model" / "tt" / "channel.txt",
          "time lpd node\n" + "".join(f"{t:.9g} {drift(t) + (0.012 if t > step_at else 0)} 0\n" for t in time))
    write(tmp_path / "model" / "tt" / "channel_off.txt",
          "time lpd node\n" + "".join(f"{t:.9g} {drift(t)} 0\n" for t in numpy.append(time[:-1:2], time[-1])))
    write(tmp_path / "model" / "tt" / "model" / "step.txt",
          "time vfilt vdda\n" + "".join(f"{t * 1e9:.4f} {8.0 if t > step_at else -3.0} 0\n" for t in time))
    ((time_t, transistor), (time_m, model)), at = plot_datasheet.step_records(str(tmp_path))
    assert at == step_at
    assert transistor[0] == pytest.approx(0.0, abs=1e-6)
    assert transistor[-1] == pytest.approx(12.0, rel=1e-6)
    assert model[-1] == pytest.approx(11.0, rel=1e-6)
    assert time_m[-1] == pytest.approx(time[-1], rel=1e-6)


def test_step_records_runs_of_other_spans(tmp_path):
    write(tmp_path / "model" / "tt" / "channel.txt", "time lpd node\n0 0 0\n1e-5 1 0\n")
    write(tmp_path / "model" / "tt" / "channel_off.txt", "time lpd node\n0 0 0\n2e-5 0 0\n")
    write(tmp_path / "model" / "tt" / "model" / "step.txt", "time vfilt vdda\n0 0 0\n10000 1 0\n")
    with pytest.raises(DataError):
        plot_datasheet.step_records(str(tmp_path))


def test_step_records_missing(tmp_path):
    with pytest.raises(DataError, match="missing"):
        plot_datasheet.step_records(str(tmp_path))
