* Corner start

* Set every operating point to come from a transient
* optran skips Newton, which fails on the closed loop, so each op runs 30 us from a 10 us supply ramp.
.control
optran 1 0 0 50n 30u 10u
op
.endc
