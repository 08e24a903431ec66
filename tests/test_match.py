"""Corners at which the match bench trims its samples."""

import pytest

from saaflow import match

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
