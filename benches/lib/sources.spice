* Bench reference sources

* Reference current from vdd into a pin
* The current follows the supply up to 1.5 V, collapses as the pin comes within 0.2 V of vdd,
* and has 20 Mohm of output impedance to vdd, as a cascoded PMOS source would.
.subckt refsrc vdd out iset=100u
bsrc vdd out i={iset}*min(1,max(0,v(vdd)/1.5))*min(1,max(0,(v(vdd)-v(out))/0.2))
rout vdd out 20meg
.ends refsrc

* Control voltage behind 1 kohm
.subckt ctrlsrc out vss vset=1
vset drive vss dc {vset}
rsrc drive out 1k
.ends ctrlsrc
