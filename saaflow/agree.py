"""Model bench: the Verilog-A model against the transistors at 1 mW, 50 uW and 10 uW."""

import sys

from . import rig
from .measure import worst
from .model import Model, agreement, blocks_from_signoff, model_card
from .power import LOADS
from .trim import trim

# Control voltages of the two curves (1 mW and 50 uW), and the 10 uW point into 100 ohm
CURVES = (1.0, 0.05)
LOW_POINT = (0.01, 100.0)


def points():
    """(control, load) of every reading, in the order both sessions take them."""
    return [(ctrl, load) for ctrl in CURVES for load in LOADS] + [LOW_POINT]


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
        driver = rig.Driver(session)
        done = trim(driver.trim_measure())
        print(f"trim: code {done.code}, error {done.error_pct:+.3f}%", flush=True)
        transistors = {point: driver.error_pct(conditions, done.code, *point) for point in points()}

    # Read the model at the same code
    with Model(card, blocks.folder) as model:
        modelled = {point: model.driver.error_pct(conditions, done.code, *point) for point in points()}

    print(f"Error at {rig.corner_name()}, trim code {done.code}: model from {views}, transistors with {views}")
    print("| P (uW) | R_H (ohm) | transistors (%) | model (%) | difference (pp) |")
    print("|---|---|---|---|---|")
    for ctrl, load in points():
        print(f"| {1e3 * ctrl:g} | {load:g} | {transistors[ctrl, load]:+.3f} | {modelled[ctrl, load]:+.3f} | "
              f"{modelled[ctrl, load] - transistors[ctrl, load]:+.3f} |")

    # Figures: agreement at each level, and the model's own 50 uW error
    curve = lambda readings, ctrl: {load: readings[ctrl, load] for load in LOADS}
    print(f"trim_code = {done.code}")
    print(f"agree_pp = {agreement(curve(modelled, 1.0), curve(transistors, 1.0)):.4f}")
    print(f"agree_50uw_pp = {agreement(curve(modelled, 0.05), curve(transistors, 0.05)):.4f}")
    print(f"agree_10uw_pp = {agreement({LOW_POINT[1]: modelled[LOW_POINT]}, {LOW_POINT[1]: transistors[LOW_POINT]}):.4f}")
    print(f"err_50uw_pct = {abs(worst(curve(modelled, 0.05).values())):.4f}")


if __name__ == "__main__":
    sys.exit(main())
