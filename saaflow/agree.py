"""Model bench: the Verilog-A model against the transistors at 1 mW, 50 uW and 10 uW."""

import sys

from . import rig
from .measure import worst
from .model import Model, agreement, blocks_from_signoff, model_card
from .power import LOADS
from .trim import trim

# The transistors at 1 mW over LOADS, at 50 uW at both ends and the middle of the range, and at 10 uW into 100 ohm
# The 50 uW curve is smooth in the load, so three points of the transistors hold it; the model reads every load.
LOADS_50UW = (100.0, 500.0, 2000.0)
TRANSISTOR_POINTS = [(1.0, load) for load in LOADS] + [(0.05, load) for load in LOADS_50UW] + [(0.01, 100.0)]
MODEL_POINTS = [(1.0, load) for load in LOADS] + [(0.05, load) for load in LOADS] + [(0.01, 100.0)]


def main():
    conditions = rig.corner_conditions()
    views = rig.describe(rig.views())

    # Derive the parameters at the corner
    with blocks_from_signoff() as blocks:
        params = blocks.parameters(conditions)
    card = model_card(params, conditions.temp, conditions.vdd)
    print("model parameters at the corner: " + ", ".join(f"{name} {value:.6g}" for name, value in params.items()), flush=True)

    # Trim the transistors and read their points
    print("transistors: trim at 27 C and 3.3 V, then 1 mW and 50 uW over the loads and 10 uW into 100 ohm", flush=True)
    with rig.open_session("model_driver") as session:
        driver = rig.SteppedDriver(session, reuse=True)
        done = trim(driver.trim_measure())
        print(f"trim: code {done.code}, error {done.error_pct:+.3f}%", flush=True)
        transistors = {point: driver.error_pct(conditions, done.code, *point) for point in TRANSISTOR_POINTS}
        print(driver.report(), flush=True)

    # Read the model at the same code
    with Model(card, blocks.folder) as model:
        modelled = {point: model.driver.error_pct(conditions, done.code, *point) for point in MODEL_POINTS}

    print(f"Power error at {rig.corner_name()}, trim code {done.code}: model from {views}, transistors with {views}")
    print("| P (uW) | R_H (ohm) | transistors (%) | model (%) | difference (pp) |")
    print("|---|---|---|---|---|")
    for ctrl, load in MODEL_POINTS:
        measured = transistors.get((ctrl, load))
        cells = (f"{measured:+.3f}", f"{modelled[ctrl, load]:+.3f}", f"{modelled[ctrl, load] - measured:+.3f}") if measured is not None \
            else ("", f"{modelled[ctrl, load]:+.3f}", "")
        print(f"| {1e3 * ctrl:g} | {load:g} | " + " | ".join(cells) + " |")

    # Figures: agreement at each level, and the model's own 50 uW error
    curve = lambda readings, ctrl, loads: {load: readings[ctrl, load] for load in loads}
    print(f"trim_code = {done.code}")
    print(f"agree_pp = {agreement(curve(modelled, 1.0, LOADS), curve(transistors, 1.0, LOADS)):.4f}")
    print(f"agree_50uw_pp = {agreement(curve(modelled, 0.05, LOADS_50UW), curve(transistors, 0.05, LOADS_50UW)):.4f}")
    print(f"agree_10uw_pp = {agreement(curve(modelled, 0.01, [100.0]), curve(transistors, 0.01, [100.0])):.4f}")
    print(f"err_50uw_pct = {abs(worst(curve(modelled, 0.05, LOADS).values())):.4f}")


if __name__ == "__main__":
    sys.exit(main())
