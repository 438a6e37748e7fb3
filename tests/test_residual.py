import math

import pytest

import residual
from spicedata import DataError

VDD = 1.2
FRAME = 8e-6


def run(r_ff, sensitivity=3e-3, stood=136.5e-6, settle=0.0, step_at=None, stop=200e-6, dt=20e-9):
    """A null run: frames of 8 us, search falling at stood, the step one frame into the third frame after."""
    step_at = stood + 3 * FRAME if step_at is None else step_at
    time, lp, search, reset, step = [], [], [], [], []
    count = int(stop / dt)
    for k in range(count + 1):
        t = k * dt
        phase = (t - stood) % FRAME
        after = t >= step_at
        value = sensitivity * (r_ff + (residual.STEP_FF if after else 0.0))
        if t >= stood:
            value += settle * math.exp(-(t - stood) / 1e-6)
        value += 1e-3 * math.sin(2 * math.pi * 1e6 * t)
        time.append(t)
        lp.append(value)
        search.append(VDD if t < stood else 0.0)
        reset.append(VDD if phase < 0.5e-6 else 0.0)
        step.append(1.0 if after else 0.0)
    return time, lp, search, reset, step


@pytest.mark.parametrize("r_ff", [0.07, -0.03])
@pytest.mark.parametrize("sensitivity", [3e-3, -5e-3])
def test_known_residual(r_ff, sensitivity):
    value, *_ = residual.residual(*run(r_ff, sensitivity), VDD)
    assert value == pytest.approx(r_ff, abs=2e-4)


def test_window_skips_the_frame_after_the_code_stands():
    value, *_ = residual.residual(*run(0.02, settle=0.05), VDD)
    assert value == pytest.approx(0.02, abs=2e-3)


def test_frame_timing():
    _, _, _, stood, period = residual.residual(*run(0.0), VDD)
    assert stood == pytest.approx(136.5e-6, abs=1e-8)
    assert period == pytest.approx(FRAME, rel=1e-3)


def test_step_inside_a_window_fails():
    with pytest.raises(DataError):
        residual.residual(*run(0.01, step_at=150e-6), VDD)


def test_run_too_short_fails():
    with pytest.raises(DataError):
        residual.residual(*run(0.01, stop=180e-6), VDD)


def test_search_never_falls_fails():
    time, lp, search, reset, step = run(0.01)
    with pytest.raises(DataError):
        residual.residual(time, lp, [VDD] * len(time), reset, step, VDD)


def test_window_mean_of_a_ramp():
    time = [0.0, 1.0, 3.0, 4.0]
    assert residual.window_mean(time, time, 0.5, 3.5) == pytest.approx(2.0)


def test_main_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residual.main(["residual.py"]) == 2
    (tmp_path / "null.txt").write_text(" time lpd v(search)\n 0 0 1.2\n 1e-9 0 1.2\n")
    assert residual.main(["residual.py"]) == 2


def test_final_code_lsb_first():
    bits = [[0, 1.2], [1.2, 0], [0, 1.2], [0, 0], [0, 0], [1.2, 1.2]]
    assert residual.final_code(bits, 1.2) == 37


def test_repeated_time_point_is_accepted_and_falling_time_fails():
    time, lp, search, reset, step = run(0.03)
    time.insert(100, time[100])
    for series in (lp, search, reset, step):
        series.insert(100, series[100])
    value, *_ = residual.residual(time, lp, search, reset, step, VDD)
    assert value == pytest.approx(0.03, abs=2e-4)
    time[200], time[201] = time[201], time[200]
    with pytest.raises(DataError):
        residual.residual(time, lp, search, reset, step, VDD)
