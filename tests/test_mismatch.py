"""Mismatch statistics against known answers and broken runs."""

import math

import pytest

from saaflow.mismatch import SampleError, chi2_quantile, main, pretrim_summary, read_each, read_figures, read_samples, sigma_bound, summary, worst


def write_run(folder, figures, corner="tt"):
    for sample, text in enumerate(figures, start=1):
        run = folder / "spec" / "match" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


def pretrim_log(pretrim):
    return f"match: no row reads match.err_50uw_100_pct at ss_cold\npretrim_err_pct = {abs(pretrim)}\npretrim_signed_pct = {pretrim}\n"


def log(pretrim, matched):
    return f"trim: code 15\ntrim_code = 15\npretrim_err_pct = {abs(pretrim)}\npretrim_signed_pct = {pretrim}\nerr_50uw_100_pct = {matched}\n"


def test_chi2_quantile_known_answers():
    assert chi2_quantile(0.05, 2) == pytest.approx(-2 * math.log(0.95), rel=1e-9)
    assert chi2_quantile(0.05, 9) == pytest.approx(3.325, abs=1e-3)
    assert chi2_quantile(0.05, 29) == pytest.approx(17.708, abs=1e-3)
    assert chi2_quantile(0.95, 1) == pytest.approx(3.841, abs=1e-3)


def test_sigma_and_bound_known_answer():
    sigma, bound = sigma_bound([0.0, 2.0, 4.0])
    assert sigma == pytest.approx(2.0)
    assert bound == pytest.approx(2.0 * math.sqrt(2 / (-2 * math.log(0.95))), rel=1e-6)
    sigma, bound = sigma_bound([-1.0, 1.0] * 100)
    assert sigma == pytest.approx(math.sqrt(200 / 199))
    assert sigma < bound < 1.12 * sigma


def test_worst_in_both_orders():
    assert worst([1.0, -3.0, 2.0]) == (1, -3.0)
    assert worst([2.0, 1.0, -3.0]) == (2, -3.0)
    assert worst([-1.0, 3.0]) == (1, 3.0)
    assert worst([3.0, -1.0]) == (0, 3.0)


def test_summary_of_a_run(tmp_path):
    write_run(tmp_path, [log(-2.0, 0.5), log(4.0, -1.5), log(1.0, 1.0)])
    result = summary(read_samples(tmp_path, "tt", 3))
    assert result["samples"] == 3
    assert result["pretrim_sigma_pct"] == pytest.approx(3.0)
    assert result["pretrim_worst_pct"] == pytest.approx(4.0)
    assert result["pretrim_worst_sample"] == 2
    assert result["err_50uw_100_mean_pct"] == pytest.approx(0.0)
    assert result["err_50uw_100_sigma_pct"] == pytest.approx(math.sqrt(1.75))
    assert result["err_50uw_100_worst_sample"] == 2


@pytest.mark.parametrize("text", [
    "pretrim_signed_pct = 1.0\n",
    "pretrim_signed_pct = 1.0\nerr_50uw_100_pct = nan\n",
    "pretrim_signed_pct = 1.0\nerr_50uw_100_pct = 0.3%\n",
    "pretrim_signed_pct = 1.0\nerr_50uw_100_pct = 0.3\nerr_50uw_100_pct = 0.4\n",
    "",
])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(SampleError):
        read_figures(text, ("pretrim_signed_pct", "err_50uw_100_pct"))


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, [log(1.0, 0.1), log(2.0, 0.2)])
    with pytest.raises(SampleError, match="sample 3"):
        read_samples(tmp_path, "tt", 3)
    (tmp_path / "spec" / "match" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(SampleError, match="sample 2"):
        read_samples(tmp_path, "tt", 2)


def test_a_failed_sample_fails_the_command(tmp_path, capsys):
    write_run(tmp_path, [log(1.0, 0.1), "trim: code 16\nngspice: Error: timestep too small\n"])
    assert main([str(tmp_path), "--samples", "2"]) == 1
    assert "sample 2" in capsys.readouterr().err
    assert main([str(tmp_path / "nothing"), "--samples", "2"]) == 1


def test_pretrim_summary_counts_sample_numbers_not_places():
    result = pretrim_summary({1: {"pretrim_signed_pct": -2.0}, 3: {"pretrim_signed_pct": 4.0}, 5: {"pretrim_signed_pct": 1.0}})
    assert result["samples_read"] == 3
    assert (result["pretrim_min_pct"], result["pretrim_max_pct"]) == (-2.0, 4.0)
    assert result["pretrim_sigma_pct"] == pytest.approx(3.0)
    assert (result["pretrim_worst_pct"], result["pretrim_worst_sample"]) == (4.0, 3)


def test_pretrim_run_reads_every_sample(tmp_path, capsys):
    write_run(tmp_path, [pretrim_log(-1.0), pretrim_log(3.0), pretrim_log(0.5)], corner="ss_cold")
    assert main([str(tmp_path), "--samples", "3", "--corner", "ss_cold", "--pretrim"]) == 0
    out = capsys.readouterr().out
    assert "samples_read = 3" in out and "pretrim_worst_sample = 2" in out and "not read" not in out


def test_pretrim_run_names_each_sample_not_read(tmp_path, capsys):
    failed = "Traceback (most recent call last):\nsaaflow.spice.SimulationError: ngspice: doAnalyses: TRAN:  Timestep too small\n"
    write_run(tmp_path, [pretrim_log(-1.0), failed, pretrim_log(2.0), pretrim_log(0.5)], corner="ss_cold")
    (tmp_path / "spec" / "match" / "ss_cold_sample_2" / "match.log").write_text("Note: Transient op started\nError: Transient op failed, timestep too small\n")
    (tmp_path / "spec" / "match" / "ss_cold_sample_4" / "command.log").unlink()
    assert main([str(tmp_path), "--samples", "5", "--corner", "ss_cold", "--pretrim"]) == 1
    captured = capsys.readouterr()
    assert "samples_read = 2" in captured.out
    assert "not read: sample 2 at ss_cold: no value of pretrim_signed_pct; saaflow.spice.SimulationError: ngspice: doAnalyses" in captured.out
    assert "; match.log: Error: Transient op failed, timestep too small" in captured.out
    assert "not read: sample 4 at ss_cold: left no" in captured.out
    assert "not read: sample 5 at ss_cold: no run folder" in captured.out
    assert "3 of 5 samples" in captured.err


def test_pretrim_run_with_one_sample_read_fails(tmp_path):
    write_run(tmp_path, [pretrim_log(-1.0)], corner="ff_hot")
    figures, unread = read_each(tmp_path, "ff_hot", 2, ("pretrim_signed_pct",))
    assert list(figures) == [1] and list(unread) == [2]
    assert main([str(tmp_path), "--samples", "2", "--corner", "ff_hot", "--pretrim"]) == 1
