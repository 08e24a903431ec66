* Corner start

* Reach the corner's operating point from the one at 27 C and 3.3 V
* The transient operating point from a supply ramp stops on a timestep too small at the extreme
* corners, where the quad's npn13G2 start from zero current, while Newton converges from a near point.
.control
set corner_temp = $temp
let corner_vdd = @vdd[dc]
let mid_temp = (27 + $corner_temp)/2
option temp=27
alter vdd dc=3.3
optran 1 0 0 50n 30u 10u
op
option temp=$&mid_temp
op
option temp=$corner_temp
alter vdd dc=corner_vdd
op
.endc
