"""Quad wiring calculation against known answers and the committed deck."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import quad_wiring  # noqa: E402


def test_cut_counts_match_the_drawn_arrays():
    # Counted in build/layout/core.gds: emitter and base Via2, base Via1, TopVia1 at a crossing
    assert quad_wiring.cuts(2.5, 2.3) == 25
    assert quad_wiring.cuts(1.9, 2.3) == 20
    assert quad_wiring.cuts(1.9, 1.33) == 15
    assert quad_wiring.topvia1_cuts(15.3, 2.3) == 54


def test_tree_drops_add_up_to_the_feed():
    quad_wiring.KIT = {"typ": {"m2": 0.1}}
    net = quad_wiring.Net("test")
    net.add("middle", "feed", [("spine", 10, "m2")])
    net.add("end", "middle", [("spine", 20, "m2")])
    voltage = net.drops({"end": 1e-3, "middle": 2e-3}, "typ")
    assert voltage["middle"] == pytest.approx(3e-3 * 1.0)
    assert voltage["end"] == pytest.approx(3e-3 + 1e-3 * 2.0)


def test_parallel_layers_and_vias():
    quad_wiring.KIT = {"typ": {"m3": 0.088, "m4": 0.088, "via2": 9.0}}
    assert quad_wiring.resistance([("strap", 10, ("m3", "m4"))], "typ") == pytest.approx(0.44)
    assert quad_wiring.resistance([("unit", 25, "via2")], "typ") == pytest.approx(0.36)


def test_wired_deck_keeps_the_servos_of_the_schematic():
    kept = quad_wiring.wired_tlmult(ROOT / "blocks/tlmult.spice")
    deck = (ROOT / "benches/lib/tlmult_wired.spice").read_text().splitlines()
    start = deck.index(kept[0])
    assert deck[start:start + len(kept)] == kept
    assert not any(line.startswith("xq1_0 ") for line in kept)
    assert "xquad q1c q2c q3c q4c a b c vss quad_wired" in kept
