R_REF trim law over the 32 codes

.param b4=0 b3=0 b2=0 b1=0 b0=0
.option reltol=1e-5

* supply and trim bits
vsup vdd 0 {vdd}
vt4 trim4 0 {vdd*b4}
vt3 trim3 0 {vdd*b3}
vt2 trim2 0 {vdd*b2}
vt1 trim1 0 {vdd*b1}
vt0 trim0 0 {vdd*b0}

* about 1 V at x through 1 kohm
vx drive 0 1.1
rsrc drive xs 1k
vsense xs x 0
xdut x 0 trim4 trim3 trim2 trim1 trim0 rtrim

.control
let r = vector(32)
let code = 0
while code < 32
  let bit = floor(code/16) - 2*floor(code/32)
  alterparam b4 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam b3 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam b2 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam b1 = $&bit
  let bit = code - 2*floor(code/2)
  alterparam b0 = $&bit
  reset
  op
  let rcode = v(x)/i(vsense)
  let r[code] = rcode
  echo "code $&code: R_REF $&rcode ohm at V(x) $&v(x) V"
  let code = code + 1
end

* span and largest step, with P proportional to R_REF
let span_pct = 100*(vecmax(r) - vecmin(r))/r[16]
let step = vector(31)
let k = 0
while k < 31
  let step[k] = 100*abs(r[k+1] - r[k])/r[k]
  let k = k + 1
end
let step_max_pct = vecmax(step)
let r16_kohm = r[16]/1000
let p0_rel = r[0]/r[16]
let p31_rel = r[31]/r[16]
echo "span_pct = $&span_pct"
echo "step_max_pct = $&step_max_pct"
echo "r16_kohm = $&r16_kohm"
echo "p0_rel = $&p0_rel"
echo "p31_rel = $&p31_rel"
.endc
.end
