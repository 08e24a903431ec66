kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "an analog heater driver: no cell has logic or timing arcs, so the [[spec]] rows judge its SPICE netlists and its Verilog-A model"

# Three corners: typical; slow and cold at the lowest supply (least headroom, lowest npn beta);
# fast and hot at the highest supply (npn13G2 closest to breakdown, most leakage).
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

# The cells and options of signoff/saaflowheater.toml, and the comparison bench
[spice]
options = "method=gear reltol=1e-4"
osdi = ["build/model/saaflowheater.osdi"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"
schematic = ["blocks/core.spice", "blocks/tlmult.spice", "blocks/lshift.spice", "blocks/ccii_pair.spice"]

[[cell]]
name = "ccii_out"
schematic = ["blocks/ccii_out.spice"]

[[cell]]
name = "rtrim"
schematic = ["blocks/rtrim.spice"]

[[cell]]
name = "wilson"
schematic = ["blocks/wilson.spice"]

[[cell]]
name = "vtoi"
schematic = ["blocks/vtoi.spice"]

[[cell]]
name = "bias"
schematic = ["blocks/bias.spice"]

[[cell]]
name = "ctamp"
schematic = ["blocks/ctamp.spice"]

[[cell]]
name = "ctsel"
schematic = ["blocks/ctsel.spice"]

[[bench]]
name = "compare_match"
command = "python3 -m saaflow.compare_match"
cell = ["core", "ccii_out", "rtrim", "wilson", "vtoi", "bias", "ctamp", "ctsel"]
minutes = 40

# The nominal netlist at every corner
[[spec]]
name = "pretrim_agree"
about = "Pretrim error, stepped against separate starts, share of the pretrim_mc margin"
figure = "compare_match.pretrim_share"
max = 0.1

[[spec]]
name = "code_agree"
about = "Trim code, stepped against separate starts"
figure = "compare_match.trim_code_diff"
max = 0

[[spec]]
name = "err_50uw_agree"
about = "Error at 50 uW into 100 ohm, stepped against separate starts, share of the match_50uw margin at a sigma of 1%"
figure = "compare_match.err_50uw_100_share"
max = 0.1

# Mismatch samples
[[spec]]
name = "pretrim_agree_mc"
about = "Pretrim error, stepped against separate starts, share of the pretrim_mc margin, mismatch"
figure = "compare_match.pretrim_share"
max = 0.1
samples = 2

[[spec]]
name = "code_agree_mc"
about = "Trim code, stepped against separate starts, mismatch"
figure = "compare_match.trim_code_diff"
max = 0
samples = 2

[[spec]]
name = "err_50uw_agree_mc"
about = "Error at 50 uW into 100 ohm, stepped against separate starts, share of the match_50uw margin at a sigma of 1%, mismatch"
figure = "compare_match.err_50uw_100_share"
max = 0.1
samples = 2
