* Bench heater

* Film of {rh} behind 0.5 ohm force and sense leads, 20 pF at the pad
.subckt heater heat hsense vss rh=1k
cpad heat vss 20p
rforce heat film 0.5
rfilm film vss {rh}
rsense film hsense 0.5
.ends heater

* Same film, stepped from rlow to rhigh at tstep with a 100 ns edge
.subckt heater_step heat hsense vss rlow=200 rhigh=2k tstep=20u
cpad heat vss 20p
rforce heat film 0.5
bfilm film vss i=v(film)/({rlow}+({rhigh}-{rlow})*min(1,max(0,(time-{tstep})/100n)))
rsense film hsense 0.5
.ends heater_step
