import plot_search


def test_code_from_bits_lsb_first():
    high, low = 1.2, 0.0
    bits = [[high, low], [low, low], [low, high], [high, low], [low, low], [high, high]]
    assert plot_search.trim_code(bits, 1.2) == [41, 36]


def test_missing_folder_fails(tmp_path):
    assert plot_search.main(["plot_search.py", str(tmp_path), str(tmp_path / "a.png")]) == 2
