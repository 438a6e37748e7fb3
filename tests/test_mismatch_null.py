import mismatch_null


def test_sample_results(tmp_path):
    for sample, text in ((2, "residual_ff = -0.03\ncode = 40\n"), (1, "residual_ff = 0.12\ncode = 41\n"), (3, "garbage\n")):
        folder = tmp_path / "spec" / "null_pos" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    found = mismatch_null.sample_results(str(tmp_path), "null_pos", "tt")
    assert found == [(1, 0.12, 41), (2, -0.03, 40), (3, None, None)]


def test_missing_run_gives_nothing(tmp_path):
    assert mismatch_null.sample_results(str(tmp_path), "null_neg", "ss_cold") == []
