"""Corners at which the match bench trims its samples, and the points it reads."""

import pytest

from saaflow import match, rig
from saaflow.trim import TrimLaw

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "ss_cold"
process = "ss"
[[corner]]
name = "ff_hot"
process = "ff"
"""


def write(path, text):
    path.write_text(text)
    return path


def test_locked_rows_trim_at_typical_only():
    assert match.judged_at() == {"tt"}
    assert match.judged_at("match.pretrim_err_pct") == {"tt", "ss_cold", "ff_hot"}


def test_row_with_samples_and_no_corners_is_typical(tmp_path):
    rows = write(tmp_path / "rows.toml", CORNERS + '[[spec]]\nname = "a"\nfigure = "match.x"\nsamples = 30\n')
    assert match.judged_at("match.x", [rows]) == {"tt"}


def test_row_without_samples_is_every_corner(tmp_path):
    rows = write(tmp_path / "rows.toml", CORNERS + '[[spec]]\nname = "a"\nfigure = "match.x"\n')
    assert match.judged_at("match.x", [rows]) == {"tt", "ss_cold", "ff_hot"}


def test_named_corners_and_rows_of_two_files_add_up(tmp_path):
    first = write(tmp_path / "first.toml", CORNERS + '[[spec]]\nname = "a"\nfigure = "match.x"\nsamples = 30\n')
    second = write(tmp_path / "second.toml", '[[spec]]\nname = "b"\nfigure = "match.x"\nsamples = 30\ncorners = ["ff_hot"]\n')
    assert match.judged_at("match.x", [first, second]) == {"tt", "ff_hot"}


def test_figure_that_no_row_reads_is_nowhere(tmp_path):
    rows = write(tmp_path / "rows.toml", CORNERS)
    assert match.judged_at("match.x", [rows]) == set()


@pytest.mark.parametrize("text", [None, "[[spec]\n", '[[spec]]\nname = "a"\nfigure = "match.x"\n'])
def test_unreadable_or_cornerless_rows_fail(tmp_path, text):
    path = tmp_path / "rows.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit):
        match.judged_at("match.x", [path])


class Driver:
    """Power error of a part 3% high before trim, with the law's steps after."""

    def __init__(self):
        self.law, self.points = TrimLaw(), []

    def error_pct(self, conditions, code, ctrl, load):
        self.points.append((conditions, code, ctrl, load))
        return 100.0 * (1.03 * self.law.factor(code) - 1.0)

    def trim_measure(self):
        return lambda code: self.error_pct(rig.Conditions(rig.TRIM_TEMP, rig.TRIM_VDD), code, rig.TRIM_CTRL, rig.TRIM_LOAD)


def test_untrimmed_sample_reads_the_pretrim_point_alone():
    driver, cold = Driver(), rig.Conditions(-40.0, 3.0)
    found = match.measure(driver, cold, trimmed=False)
    assert found == match.Figures(pytest.approx(3.0))
    assert driver.points == [(cold, 16, 1.0, 1000.0)]


def test_trimmed_sample_ends_at_50uw_into_100_ohm_with_its_code():
    driver, typical = Driver(), rig.Conditions(27.0, 3.3)
    found = match.measure(driver, typical, trimmed=True)
    assert found.code == 20
    assert driver.points[0] == (typical, 16, 1.0, 1000.0)
    assert driver.points[-1] == (typical, 20, 0.05, 100.0)
