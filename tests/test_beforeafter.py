"""Each row's figure before and after a change of the benches."""

import pytest

from saaflow import beforeafter
from saaflow.opcheck import OpCheckError

BOUNDS = {"power_1mw": (None, 3.0), "xloop_pm": (50.0, None), "pretrim_mc": (None, 12.0)}


def write(path, text):
    path.write_text(text)
    return path


def test_the_worst_point_of_a_row_is_compared(tmp_path):
    after = write(tmp_path / "values.csv", 'row,where,value,unit,netlist\nxloop_pm,"tt, rh=100",71.8,deg,x\nxloop_pm,"tt, rh=2000",64.9,deg,x\n')
    assert beforeafter.read_after(after, BOUNDS) == {("xloop_pm", "tt"): 64.9}


def test_a_shift_beyond_a_tenth_of_the_margin_is_flagged():
    lines = beforeafter.compare({("power_1mw", "tt"): 0.1}, {("power_1mw", "tt"): 0.5}, BOUNDS)
    assert lines[0][-1] is False
    lines = beforeafter.compare({("power_1mw", "tt"): 0.1}, {("power_1mw", "tt"): 0.3}, BOUNDS)
    assert lines[0][-1] is True


def test_every_corner_takes_the_worst():
    after = {("pretrim_mc", "tt"): 4.0, ("pretrim_mc", "ss_cold"): 5.3, ("pretrim_mc", "ff_hot"): 5.0}
    assert beforeafter.compare({("pretrim_mc", "every"): 5.28}, after, BOUNDS)[0][3] == 5.3


def test_a_missing_figure_fails():
    with pytest.raises(OpCheckError, match="no figure"):
        beforeafter.compare({("power_1mw", "ss_cold"): 0.1}, {("power_1mw", "tt"): 0.1}, BOUNDS)


def test_a_record_with_comments_is_read(tmp_path):
    record = write(tmp_path / "before.csv", "# figures of a run\nrow,corner,value\npower_1mw,tt,0.09\n")
    assert beforeafter.read_before(record) == {("power_1mw", "tt"): 0.09}


def test_a_garbled_record_fails(tmp_path):
    record = write(tmp_path / "before.csv", "row,corner,value\npower_1mw,tt,lots\n")
    with pytest.raises(OpCheckError):
        beforeafter.read_before(record)


def test_the_committed_record_names_only_rows_with_limits():
    before = beforeafter.read_before(beforeafter.Path(__file__).parent.parent / "doc" / "records" / "before_19e6045.csv")
    bounds = beforeafter.limits()
    assert before and all(row in bounds for row, _ in before)
