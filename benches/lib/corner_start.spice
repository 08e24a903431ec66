* Corner start

* Set every operating point to come from a transient
* optran skips Newton, which fails on the closed loop, so each op runs 30 us from a 10 us supply ramp.
* Every ac, dc and tran analysis runs this start again for its own operating point, so no op is run
* here: a deck that reads an operating point runs op itself.
.control
optran 1 0 0 50n 30u 10u
.endc
