* The cells of bench power
* core, extracted by Magic
.subckt core vdd vss
.ends core
* ccii_out
.subckt ccii_out vdd vss
.ends ccii_out
* bias
.subckt bias vdd vss
.ends bias
