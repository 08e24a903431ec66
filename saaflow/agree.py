"""Model bench: the Verilog-A model against the transistors on the 1 mW error curve."""

import sys

from . import rig
from .model import Model, agreement, blocks_from_signoff, model_card
from .power import LOADS
from .trim import trim


def main():
    conditions = rig.corner_conditions()
    views = rig.describe(rig.views())

    # Derive the parameters at the corner
    with blocks_from_signoff() as blocks:
        params = blocks.parameters(conditions)
    card = model_card(params, conditions.temp, conditions.vdd)
    print("model parameters at the corner: " + ", ".join(f"{name} {value:.6g}" for name, value in params.items()), flush=True)

    # Trim the transistors and read their curve
    print("transistors: trim at 27 C and 3.3 V, then the 1 mW curve", flush=True)
    with rig.open_session("model_driver") as session:
        driver = rig.Driver(session)
        done = trim(driver.trim_measure())
        print(f"trim: code {done.code}, error {done.error_pct:+.3f}%", flush=True)
        transistors = {load: driver.error_pct(conditions, done.code, 1.0, load) for load in LOADS}

    # Read the model's curve at the same code
    with Model(card, blocks.folder) as model:
        modelled = {load: model.driver.error_pct(conditions, done.code, 1.0, load) for load in LOADS}

    print(f"1 mW error curve at {rig.corner_name()}, trim code {done.code}: model from {views}, transistors with {views}")
    print("| R_H (ohm) | transistors (%) | model (%) | difference (pp) |")
    print("|---|---|---|---|")
    for load in LOADS:
        print(f"| {load:g} | {transistors[load]:+.3f} | {modelled[load]:+.3f} | {modelled[load] - transistors[load]:+.3f} |")
    print(f"trim_code = {done.code}")
    print(f"agree_pp = {agreement(modelled, transistors):.4f}")


if __name__ == "__main__":
    sys.exit(main())
