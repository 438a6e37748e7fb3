import pytest

import logic_bench


def test_last_values_are_read():
    text = "cases = 3\nFAIL x\ncases = 131\nfailures = 2\nunknowns = 0\n"
    assert logic_bench.closing_figures(text) == {"cases": 131, "failures": 2, "unknowns": 0}


@pytest.mark.parametrize("text", [
    "cases = 131\nfailures = 0\n",
    "cases = 131\nfailures = x\nunknowns = 0\n",
    "cases = 0\nfailures = 0\nunknowns = 0\n",
    "",
])
def test_missing_or_garbled_closing_lines_fail(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.closing_figures(text)
