"""Views of the cells as the benches report them."""

from pathlib import Path

import pytest

from saaflow import rig

CASES = Path(__file__).parent / "cases"


def test_views_tell_extracted_from_schematic():
    assert rig.views(CASES / "cells_mixed.spice") == {"core": "extracted", "ccii_out": "schematic", "bias": "schematic"}


def test_describe_names_both_views():
    text = rig.describe({"core": "extracted", "ccii_out": "schematic", "bias": "schematic"})
    assert text == "extracted core; schematic of bias, ccii_out"


def test_describe_all_schematic():
    assert rig.describe({"core": "schematic"}) == "schematic of core"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        rig.views(tmp_path / "absent.spice")


def test_netlist_without_cells_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* The cells of bench power\n.subckt core vdd vss\n.ends core\n")
    with pytest.raises(SystemExit):
        rig.views(garbled)


def test_corner_name_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SystemExit):
        rig.corner_name()
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert rig.corner_name() == "ss_cold"
