* Bench heater

* Film of {rh} behind 0.5 ohm force and sense leads, 20 pF at the pad
.subckt heater heat hsense vss rh=1k
cpad heat vss 20p
rforce heat film 0.5
rfilm film vss {rh}
rsense film hsense 0.5
.ends heater

* Same film, of the resistance that the node rload carries in volts
* A bench source on rload steps or sets the film without a reset of the circuit, which would lose the
* operating point that the next one starts from.
.subckt heater_ctl heat hsense vss rload
cpad heat vss 20p
rforce heat film 0.5
bfilm film vss i=v(film)/v(rload)
rsense film hsense 0.5
.ends heater_ctl
