"""Settled operating points."""

import pytest

from saaflow import opcheck

BOUNDS = {"xloop_pm": (50, None), "mult_unity": (None, 1)}


def write(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n" for row, where, value in rows))
    return path


def test_margin_of_min_and_max():
    assert opcheck.margin(56.0, (50, None)) == pytest.approx(6.0)
    assert opcheck.margin(0.3, (None, 1)) == pytest.approx(0.7)
    assert opcheck.margin(-0.3, (None, 1)) == pytest.approx(0.7)
    assert opcheck.margin(45.0, (50, None)) == pytest.approx(-5.0)


def test_shift_within_a_tenth_is_settled():
    lines = opcheck.compare({("xloop_pm", "tt rh=2000"): 56.0}, {("xloop_pm", "tt rh=2000"): 56.5}, BOUNDS)
    assert lines[0][-1] is True
    assert lines[0][5] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(56.0, 56.7), (56.7, 56.0)])
def test_shift_beyond_a_tenth_fails_either_way(first, second):
    lines = opcheck.compare({("xloop_pm", "tt"): first}, {("xloop_pm", "tt"): second}, BOUNDS)
    assert lines[0][-1] is False


def test_missed_row_never_settles():
    lines = opcheck.compare({("mult_unity", "tt"): 1.2}, {("mult_unity", "tt"): 1.2}, BOUNDS)
    assert lines[0][-1] is False


def test_missing_doubled_figure_fails():
    with pytest.raises(opcheck.OpCheckError):
        opcheck.compare({("mult_unity", "tt"): 0.2}, {}, BOUNDS)


def test_row_without_limit_fails():
    with pytest.raises(opcheck.OpCheckError):
        opcheck.compare({("nokit_row", "tt"): 0.2}, {("nokit_row", "tt"): 0.2}, BOUNDS)


def test_read_values(tmp_path):
    path = write(tmp_path / "values.csv", [("xloop_pm", "tt rh=100", 78.07), ("xloop_pm", "tt rh=2000", 56.81)])
    assert opcheck.read_values(path) == {("xloop_pm", "tt rh=100"): 78.07, ("xloop_pm", "tt rh=2000"): 56.81}


@pytest.mark.parametrize("value", ["abc", "nan", ""])
def test_garbled_values_fail(tmp_path, value):
    path = write(tmp_path / "values.csv", [("mult_unity", "tt", value)])
    with pytest.raises(opcheck.OpCheckError):
        opcheck.read_values(path)


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(opcheck.OpCheckError):
        opcheck.read_values(tmp_path / "absent.csv")
    with pytest.raises(opcheck.OpCheckError):
        opcheck.read_values(write(tmp_path / "values.csv", []))


def test_locked_limits_are_read():
    bounds = opcheck.limits()
    assert bounds["xloop_pm"] == (50, None)
    assert bounds["mult_unity"] == (None, 1)


def test_project_rows_are_read():
    bounds = opcheck.limits()
    assert bounds["tlmult_pm_i1"] == (50, None)
    assert bounds["wilson_pm"] == (50, None)


def test_a_row_limited_twice_fails(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[spec]]\nname = "xloop_pm"\nmin = 40\n')
    with pytest.raises(opcheck.OpCheckError):
        opcheck.limits((opcheck.LIMITS, path))


def corner_log(folder, corner, text):
    path = folder / "match" / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


ROWS = {"match_50uw": ("match", "err_50uw_100_pct", {"tt"}), "pretrim_mc": ("match", "pretrim_err_pct", {"tt", "ss_cold", "ff_hot"})}


def test_sample_rows_read_from_the_bench_output(tmp_path):
    write(tmp_path / "values.csv", [])
    corner_log(tmp_path, "tt", "trim: code 16\npretrim_err_pct = 0.0858\nerr_50uw_100_pct = 0.3227\n")
    corner_log(tmp_path, "ff_hot", "pretrim_err_pct = 0.1380\n")
    assert opcheck.figures(tmp_path, "match", ROWS) == {
        ("match_50uw", "tt"): 0.3227, ("pretrim_mc", "tt"): 0.0858, ("pretrim_mc", "ff_hot"): 0.138}


def test_bench_without_any_figure_fails(tmp_path):
    write(tmp_path / "values.csv", [])
    corner_log(tmp_path, "tt", "match: no figure\n")
    with pytest.raises(opcheck.OpCheckError):
        opcheck.figures(tmp_path, "match", ROWS)


def test_judged_corner_without_its_figure_fails(tmp_path):
    write(tmp_path / "values.csv", [])
    corner_log(tmp_path, "tt", "pretrim_err_pct = 0.0858\n")
    with pytest.raises(opcheck.OpCheckError):
        opcheck.figures(tmp_path, "match", ROWS)


def test_garbled_sample_figure_fails(tmp_path):
    write(tmp_path / "values.csv", [])
    corner_log(tmp_path, "tt", "pretrim_err_pct = nan\n")
    with pytest.raises(opcheck.OpCheckError):
        opcheck.figures(tmp_path, "match", ROWS)


def test_sample_rows_of_the_configuration():
    rows = opcheck.sample_rows()
    assert rows["match_50uw"] == ("match", "err_50uw_100_pct", {"tt"})
    assert rows["ct_rh_sigma"][0] == "ct_hold"
    assert rows["pretrim_mc"][2] == {"tt", "ss_cold", "ff_hot"}
