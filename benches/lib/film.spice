* Bench hot film

* Film of R_0 (1 + alpha dT) behind 0.5 ohm force and sense leads, 20 pF at the pad
* Bench nodes set R_0 (r0, in volts for ohms) and the flow (flow, 0 for none to 1 for full), so that
* a source steps them without a reset. The thermal node dt is in kelvin, with watts as amperes:
* C_th = 2 nJ/K, and G_th = 20 uW/K at zero flow to 40 uW/K at full flow, so tau = 100 us to 50 us.
.subckt film heat hsense vss r0 flow dt
cpad heat vss 20p
rforce heat film 0.5
* The film voltage and the overheat are clipped far outside any operating point, so that a Newton step
* that wanders cannot overflow the power.
bfilm film vss i=v(film)/(max(v(r0), 1)*(1 + 3.5e-3*max(v(dt), -200)))
rsense film hsense 0.5
bpower vss dt i=min(max(v(film), -10), 10)**2/(max(v(r0), 1)*(1 + 3.5e-3*max(v(dt), -200)))
cth dt vss 2n
bloss dt vss i=20u*(1 + v(flow))*v(dt)
.ends film

* User's set resistor, of the resistance that the node rval carries in volts
.subckt setres rset vss rval
bset rset vss i=v(rset)/max(v(rval), 1m)
.ends setres
