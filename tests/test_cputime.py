import cputime


def test_reads_each_run(tmp_path):
    for bench, seconds in (("null_pos", 300.5), ("null_neg", 412.0)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 5\nTotal analysis time (seconds) = {seconds}\n")
    assert cputime.cpu_times(tmp_path) == [("null_pos/tt", 300.5), ("null_neg/tt", 412.0)]


def test_log_without_time_fails(tmp_path, capsys):
    folder = tmp_path / "spec" / "supply" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: timestep too small\n")
    assert cputime.main(["cputime.py", str(tmp_path)]) == 2


def test_no_runs_fails(tmp_path):
    assert cputime.main(["cputime.py", str(tmp_path)]) == 2
