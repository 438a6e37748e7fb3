import pytest

import crossings


def test_row_lines():
    text = """ac ss_cold temp=85.0: gain_db=38.9
row gain, met on the schematic: 38.9657 dB (at least 38.5, at most 41.5) at ss_cold temp=85.0
row highpass, missed on the schematic: 6.5 kHz (at least 7, at most 14) at ss_cold temp=85.0
row noise, not measured: 1 of 1 runs gave no value
"""
    rows = crossings.row_lines(text)
    assert rows[0] == ("gain", "met on the schematic", "38.9657 dB (at least 38.5, at most 41.5)")
    assert rows[1][1] == "missed on the schematic"
    assert rows[2][:2] == ("noise", "unread")


def test_noise_bench_runs_at_every_crossing():
    assert "noise" in crossings.BENCHES.values()


def test_gain_db_takes_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\ngain_db = 39.5\nbw_mhz = 9.5\ngain_db = 39.92\n")
    assert crossings.gain_db(str(log)) == 39.92


def test_missing_or_garbled_gain_gives_none(tmp_path):
    log = tmp_path / "run.log"
    assert crossings.gain_db(str(log)) is None
    log.write_text("gain_db = -nan\n")
    assert crossings.gain_db(str(log)) is None
    log.write_text("bw_mhz = 9.5\n")
    assert crossings.gain_db(str(log)) is None


def test_spread_db():
    assert crossings.spread_db([(1.08, 39.92), (1.2, 40.09), (1.32, 40.16)]) == pytest.approx(0.24)
    assert crossings.spread_db([(1.08, 40.16), (1.32, 39.92)]) == pytest.approx(0.24)
    assert crossings.spread_db([(1.08, 39.92), (1.32, None)]) is None
