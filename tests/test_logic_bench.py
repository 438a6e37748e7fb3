import sys

import pytest

import logic_bench


def part(cases, failures, unknowns, listed=26):
    return f"listed = {listed}\ncases = {cases}\nfailures = {failures}\nunknowns = {unknowns}\n"


def test_last_values_are_read():
    text = "cases = 3\nFAIL x\ncases = 131\nfailures = 2\nunknowns = 0\n"
    assert logic_bench.closing_figures(text) == {"cases": 131, "failures": 2, "unknowns": 0}


@pytest.mark.parametrize("text", [
    "cases = 131\nfailures = 0\n",
    "cases = 131\nfailures = x\nunknowns = 0\n",
    "cases = 131\nfailures = -1\nunknowns = 0\n",
    "cases = 0\nfailures = 0\nunknowns = 0\n",
    "",
])
def test_missing_or_garbled_closing_lines_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.closing_figures(text)


def test_parts_add_up():
    texts = [part(13, 2, 0), "MISS above_6\n" + part(13, 0, 3)]
    assert logic_bench.merge_parts(texts) == {"cases": 26, "failures": 2, "unknowns": 3}


@pytest.mark.parametrize("texts", [
    [],
    [part(13, 0, 0)],
    [part(13, 0, 0), part(13, 0, 0, listed=30)],
    [part(13, 0, 0), "cases = 13\nfailures = 0\nunknowns = 0\n"],
    [part(13, 0, 0), part(13, 0, 0)[:-14]],
])
def test_missing_part_or_case_fails(texts):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.merge_parts(texts)


def test_misses_are_listed_by_name():
    text = "FAIL above_6 t=1.0 ns dc=-3.0151 fF: final code 5\nMISS above_6\nMISS below_59\n"
    assert logic_bench.misses(text) == ["above_6", "below_59"]


def test_missing_tool_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.execute(["kadsense-no-such-simulator"])


def test_failing_simulation_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.execute([sys.executable, "-c", "print('failures = 0'); raise SystemExit(1)"])


STANDIN = "cases = 131\nfailures = 0\nunknowns = 0\n"


def test_main_prints_both_benches(monkeypatch, capsys, tmp_path):
    parts = ["FAIL above_6 t=1.0 ns: final code 5\nMISS above_6\n" + part(13, 2, 0), part(13, 0, 3)]
    monkeypatch.setattr(logic_bench, "run", lambda folder, jobs: (STANDIN, parts))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "logic_bench: listed miss above_6" in lines
    assert lines[-6:] == ["standin_cases = 131", "standin_failures = 0", "standin_unknowns = 0",
                          "cases = 26", "failures = 2", "unknowns = 3"]


@pytest.mark.parametrize("standin, parts", [
    (STANDIN, [part(13, 0, 0), "cases = 13\nfailures = ?\nunknowns = 0\nlisted = 26\n"]),
    (STANDIN, [part(13, 0, 0)]),
    ("", [part(13, 0, 0), part(13, 0, 0)]),
])
def test_main_fails_on_a_bad_bench(monkeypatch, capsys, tmp_path, standin, parts):
    monkeypatch.setattr(logic_bench, "run", lambda folder, jobs: (standin, parts))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) != 0
    assert "failures =" not in capsys.readouterr().out
