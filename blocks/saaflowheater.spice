* saaflowheater top

* Top with its loop-break pairs on ports
* Each pair (i1/i1s, i2/i2s, i3/i3s, xdrv/xgate, vdrv/vgate, cctd/cct) is one net in the product. The
* loop-gain benches instantiate this level and place a Tian probe between the two ports of a pair.
.subckt saaflowheater_open vdd vss heat hsense vctrl iref2 ibias trim4 trim3 trim2 trim1 trim0 mode rset cct
+ i1 i1s i2s i3 i3s xdrv xgate vdrv vgate cctd
xbias vdd vss ibias vbn vbp bias
xsel vdd vss mode vctrl cct vin vbn vbp ctsel
xvtoi vdd vss vin i1 vdrv vgate vbn vbp vtoi
xcore vdd vss i1 i1s iref2 i2s i3 i3s iout hsense x o1 o2 vbn vbp core
xout vdd vss o1 o2 x i3 xdrv xgate vbn vbp ccii_out
xref x vss trim4 trim3 trim2 trim1 trim0 rtrim
* The Wilson's pair (iin/iins) is joined here, because its loop bench takes the mirror with the core alone
xwilson vdd vss iout iout heat vbn vbp rset wilson
xct vdd vss mode rset hsense vctrl cctd cct vbn vbp ctamp
.ends saaflowheater_open

* Product: every pair closed
.subckt saaflowheater vdd vss heat hsense vctrl iref2 ibias trim4 trim3 trim2 trim1 trim0 mode rset cct
xopen vdd vss heat hsense vctrl iref2 ibias trim4 trim3 trim2 trim1 trim0 mode rset cct
+ i1 i1 iref2 i3 i3 xgate xgate vgate vgate cct saaflowheater_open
.ends saaflowheater
