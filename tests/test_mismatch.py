"""Mismatch statistics against known answers and broken runs."""

import math

import pytest

from saaflow.mismatch import SampleError, chi2_quantile, main, read_figures, read_samples, sigma_bound, summary, worst


def write_run(folder, figures, corner="tt"):
    for sample, text in enumerate(figures, start=1):
        run = folder / "spec" / "match" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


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
