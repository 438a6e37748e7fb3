import os
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pytest

import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def finished(folder, finish=None, route=None, drc=None, metrics=None):
    """A flow's work folder with the case reports, or the given texts; None for the case, False for none."""
    reports = folder / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = folder / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = [
        (reports / "6_finish.rpt", finish, "flow_finish.txt"),
        (logs / "5_2_route.log", route, "flow_route.txt"),
        (reports / "5_route_drc.rpt", drc, "flow_drc.txt"),
        (logs / "6_report.json", metrics, "flow_metrics.json"),
    ]
    for path, text, name in files:
        if text is False:
            continue
        path.write_text(case(name) if text is None else text)
    return folder


def test_known_report(tmp_path):
    found = flow.figures(finished(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(198.745)
    assert found["hold_slack_ns"] == pytest.approx(-0.0239889)
    # last routing pass: 3 DRC violations; last antenna check: 2 nets
    assert found["violations"] == 5
    assert found["die_area_um2"] == 22500
    assert found["cells"] == 171


def test_text_report_alone():
    found = flow.finish_figures(case("flow_finish.txt"))
    assert found == {"setup_slack_ns": 198.74, "hold_slack_ns": -0.02, "setup_count": 0, "hold_count": 1}


def test_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n" \
          "[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.route_figures(log, "") == {"drc": 0, "antenna_nets": 0}


def test_printed_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(finished(tmp_path)))
    assert flow.main(["flow.py", "--read"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 198.745", "hold_slack_ns = -0.0239889", "violations = 5"]


def garble(name, old, new):
    text = case(name)
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("parts", [
    {"finish": garble("flow_finish.txt", "worst slack max 198.74", "worst slack max n/a")},
    {"finish": garble("flow_finish.txt", "-0.02   slack (VIOLATED)", "-0.02   slack")},
    {"finish": garble("flow_finish.txt", "-0.02   slack (VIOLATED)", "0.02   slack (VIOLATED)")},
    {"finish": garble("flow_finish.txt", "finish hold_violation_count\n", "finish hold_violations\n")},
    {"finish": garble("flow_finish.txt", "finish report_wns\n" + "-" * 74 + "\n", "finish report_wns\n")},
    {"finish": "worst slack max 198.74\n"},
    {"route": garble("flow_route.txt", "Number of violations = 3.", "Number of violations = three.")},
    {"route": garble("flow_route.txt", "[INFO ANT-0001] Found 3 pin violations.\n", "")},
    {"route": "[INFO DRT-0198] Complete detail routing.\n"},
    {"drc": case("flow_drc.txt").split("  violation type: Cut Short")[0]},
    {"metrics": garble("flow_metrics.json", '"finish__timing__hold__ws": -0.0239889', '"finish__timing__hold__ws": "x"')},
    {"metrics": garble("flow_metrics.json", '"finish__timing__hold__ws": -0.0239889', '"finish__timing__hold__ws": 0.0239889')},
    {"metrics": garble("flow_metrics.json", '"finish__timing__setup__ws": 198.745', '"finish__timing__setup__ws": 99.37')},
    {"metrics": garble("flow_metrics.json", '"finish__design__die__area": 22500,', '')},
    {"metrics": case("flow_metrics.json")[:-20]},
])
def test_garbled_report_fails(tmp_path, parts):
    with pytest.raises(flow.FlowError):
        flow.figures(finished(tmp_path, **parts))


@pytest.mark.parametrize("missing", ["finish", "route", "drc", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures(finished(tmp_path, **{missing: False}))


def test_missing_run_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["flow.py", "--read"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_finish.rpt" in captured.err


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["flow.py"]) != 0
    assert "FLOW_HOME" in capsys.readouterr().err


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@echo routing stopped; exit 3\n")
    if shutil.which("make") is None:
        pytest.fail("make is not on this machine")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    assert flow.main(["flow.py"]) != 0
    error = capsys.readouterr().err
    assert "the flow exited" in error and "routing stopped" in error
