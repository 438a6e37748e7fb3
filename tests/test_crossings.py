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
