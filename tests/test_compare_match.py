"""Table of the stepped and separate match readings."""

from saaflow import compare_match

FIGURES = ("pretrim_stepped_pct = {p:.4f}\npretrim_separate_pct = {p:.4f}\npretrim_diff_pp = 0.0000\npretrim_share = {share:.4f}\n"
           "trim_code_stepped = {code}\ntrim_code_separate = 12\ntrim_code_diff = {diff}\nerr_50uw_100_stepped_pct = 0.2000\n"
           "err_50uw_100_separate_pct = 0.2001\nerr_50uw_100_diff_pp = 0.0001\nerr_50uw_100_share = 0.0002\nstepped_cpu_s = 50.0\nseparate_cpu_s = 90.0\n")


def write(folder, name, text):
    run = folder / "spec" / "compare_match" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_rows_limits_are_read():
    assert compare_match.limit("pretrim_mc") == 12
    assert compare_match.limit("match_50uw") == 1.5


def test_runs_in_corner_then_sample_order(tmp_path, capsys):
    for name in ("ff_hot", "tt_sample_2", "tt", "tt_sample_10", "ss_cold_sample_1"):
        write(tmp_path, name, FIGURES.format(p=-1.0, share=0.0, code=12, diff=0))
    assert compare_match.table(tmp_path) == 0
    rows = [line.split(" | ")[0][2:] for line in capsys.readouterr().out.splitlines() if line.startswith("| ") and not line.startswith("| run ")]
    assert rows == ["tt", "tt sample 2", "tt sample 10", "ss_cold sample 1", "ff_hot"]


def test_disagreement_or_missing_figures_fail(tmp_path, capsys):
    write(tmp_path, "tt", FIGURES.format(p=-1.0, share=0.0, code=13, diff=1))
    write(tmp_path, "tt_sample_1", "Traceback (most recent call last):\n")
    write(tmp_path, "tt_sample_2", FIGURES.format(p=2.0, share=0.2, code=12, diff=0))
    assert compare_match.table(tmp_path) == 1
    out = capsys.readouterr().out
    assert "compare failed: tt: " in out and "compare failed: tt_sample_1: no value" in out and "compare failed: tt_sample_2: " in out
    assert "0 of 3 runs agree" in out
    assert compare_match.table(tmp_path / "nothing") == 1
