import math

import pytest

import pedestal
from spicedata import DataError

VDD = 1.2
FRAME = 8e-6
START = 0.5e-6


def run(shares, height=1e-3, step_frame=12, frames=21, dt=10e-9, ripple=1e-3):
    """A pedestal run whose frame means follow shares after a node step of height."""
    time, lp, node, reset, step = [], [], [], [], []
    stepped = START + step_frame * FRAME + 0.5e-6
    for k in range(int((START + frames * FRAME) / dt) + 1):
        t = k * dt
        frame = math.floor((t - START) / FRAME)
        index = frame - step_frame
        value = 5e-3 + (shares[index] * height if 0 <= index < len(shares) else 0.0)
        value += ripple * math.sin(2 * math.pi * 1e6 * t)
        inside = (t - START) % FRAME
        time.append(t)
        lp.append(value)
        node.append(height / 2 if stepped <= t < stepped + FRAME - 0.5e-6 else -height / 2)
        reset.append(VDD if t >= START and inside < 0.5e-6 else 0.0)
        step.append(0.55 if stepped <= t < stepped + FRAME - 0.25e-6 else 0.0)
    return time, lp, node, reset, step


@pytest.mark.parametrize("height", [1e-3, -0.6e-3])
def test_known_shares(height):
    shares = [-2.4, 2.9, 0.0, -0.2, -0.15, -0.1, -0.05, -0.03]
    found_height, found = pedestal.response(*run(shares, height), VDD)
    assert found_height == pytest.approx(height, rel=0.02)
    assert found == pytest.approx(shares, abs=0.03)


def test_shares_in_both_orders():
    shares = [0.5, 3.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    _, forward = pedestal.response(*run(shares), VDD)
    _, backward = pedestal.response(*run(shares[::-1]), VDD)
    assert forward[1] == pytest.approx(3.0, abs=0.03)
    assert backward[6] == pytest.approx(3.0, abs=0.03)


def test_run_too_short():
    with pytest.raises(DataError, match="frame starts after"):
        pedestal.response(*run([1.0] * 8, frames=18), VDD)


def test_no_step():
    time, lp, node, reset, step = run([1.0] * 8)
    with pytest.raises(DataError, match="one step"):
        pedestal.response(time, lp, node, reset, [0.0] * len(step), VDD)


def test_node_that_does_not_move():
    time, lp, node, reset, step = run([1.0] * 8)
    with pytest.raises(DataError, match="node step"):
        pedestal.response(time, lp, [0.0] * len(node), reset, step, VDD)


def test_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pedestal.main(["pedestal.py"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "pedestal.txt").write_text("time lpd node v(rst_sense) v(ped)\n0 1 2 x 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pedestal.main(["pedestal.py"]) == 2
    assert "not a number" in capsys.readouterr().err
