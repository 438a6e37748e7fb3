import pytest

import configcopy


def test_copy_replaces_and_appends(tmp_path, monkeypatch):
    source = tmp_path / "kadsense.toml"
    source.write_text('[[cell]]\nschematic = "cir/preamp.spice"\n')
    monkeypatch.setattr(configcopy, "CONFIG", str(source))
    path = configcopy.write_copy(str(tmp_path / "out" / "copy.toml"), "# extra\n",
                                 {'"cir/preamp.spice"': '"build/preamp.spice"'})
    assert open(path).read() == '[[cell]]\nschematic = "build/preamp.spice"\n# extra\n'


def test_missing_text_fails(tmp_path, monkeypatch):
    source = tmp_path / "kadsense.toml"
    source.write_text("kind = 1\n")
    monkeypatch.setattr(configcopy, "CONFIG", str(source))
    with pytest.raises(ValueError):
        configcopy.write_copy(str(tmp_path / "copy.toml"), "", {"preamp": "x"})


def test_jobs_argument():
    from configcopy import jobs
    assert jobs(["x"]) == 2
    assert jobs(["x", "-j", "5"]) == 5
    assert jobs(["x", "-j", "0"]) is None
    assert jobs(["x", "-j"]) is None
    assert jobs(["x", "5"]) is None
