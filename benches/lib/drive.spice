* Bench drive of the whole driver

* Supply, 1 V of control, code 16, references, constant-power mode and the heater at {rh}
* The deck adds the driver itself between vdd, heat, hsense and the fixture's nets.
vdd vdd 0 dc {vdd}
vctrl ctrl 0 dc 1
vbit4 bit4 0 dc 1
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
xfixture vdd ctrl bit4 bit3 bit2 bit1 bit0 vctrl iref2 ibias t4 t3 t2 t1 t0 fixture
vlmode lmode 0 dc 0
xctpins vdd lmode mode rset cct ctpins
vheat heat film 0
xheater film hsense 0 heater rh={rh}
