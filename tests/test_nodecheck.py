import pytest

import nodecheck


def write(path, sp, sn, vrst):
    path.write_text(" a v(sp) v(sn) v(vrst)\n" f" 0 {sp} {sn} {vrst}\n")


def test_offsets_in_millivolts(tmp_path):
    write(tmp_path / "nodes.txt", 0.8012, 0.7950, 0.8)
    assert nodecheck.node_offsets(tmp_path / "nodes.txt") == pytest.approx((1.2, -5.0))


@pytest.mark.parametrize("sp, sn", [(0.8, 0.789), (0.811, 0.8)])
def test_node_away_from_vrst_fails_either_side(tmp_path, monkeypatch, sp, sn):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "nodes.txt", sp, sn, 0.8)
    assert nodecheck.main(["nodecheck.py"]) == 1


def test_node_near_vrst_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "nodes.txt", 0.805, 0.7955, 0.8)
    assert nodecheck.main(["nodecheck.py"]) == 0
    assert "node_offset_mv = 5" in capsys.readouterr().out


def test_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nodecheck.main(["nodecheck.py"]) == 2
    (tmp_path / "nodes.txt").write_text(" a v(sp) v(vrst)\n 0 0.8 0.8\n")
    assert nodecheck.main(["nodecheck.py"]) == 2
    (tmp_path / "nodes.txt").write_text(" a v(sp) v(sn) v(vrst)\n 0 0.8 nan 0.8\n")
    assert nodecheck.main(["nodecheck.py"]) == 2
