* Bench fixture

* Bench references, control voltage behind 1 kohm, trim pins
* The trim pins are driven to vdd times the level of bit4 .. bit0 (0 or 1 V) behind 1 kohm, so they
* follow a supply ramp as on-chip trim storage would.
.subckt fixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0
xiref2 vdd iref2 refsrc iset=100u
xibias vdd ibias refsrc iset=10u
rctrl ctrl vctrl 1k
btrim4 d4 0 v=v(vdd)*v(bit4)
btrim3 d3 0 v=v(vdd)*v(bit3)
btrim2 d2 0 v=v(vdd)*v(bit2)
btrim1 d1 0 v=v(vdd)*v(bit1)
btrim0 d0 0 v=v(vdd)*v(bit0)
rtrim4 d4 t4 1k
rtrim3 d3 t3 1k
rtrim2 d2 t2 1k
rtrim1 d1 t1 1k
rtrim0 d0 t0 1k
.ends fixture

* Constant-temperature pins: mode, the set resistor and the loop network
* mode follows the supply at the level of lmode (0 or 1) behind 1 kohm. R_SET is 100 times a 100 ohm
* film with 20 K of overheat, with the hundredth of the 20 pF pad that balances the bridge, and the loop
* network puts its zero at the film's 100 us.
.subckt ctpins vdd lmode mode rset cct
bmode dmode 0 v=v(vdd)*v(lmode)
rmode dmode mode 1k
rset rset 0 10.7k
cset rset 0 0.2p
rzero cct cctz 1.47meg
cloop cctz 0 68p
.ends ctpins
