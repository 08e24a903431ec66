* Drawn core

* Quad, level shifters and CCII input pair, drawn as one layout
.subckt core vdd vss i1 i1s i2 i2s i3 i3s iout y x o1 o2 vbn vbp
xmult vdd vss i1 i1s i2 i2s i3 i3s iout vbn vbp tlmult
xshift vdd vss y x ys xs vbp lshift
xpair vss ys xs o1 o2 vbn ccii_pair
.ends core
