// saaflowheater DC model

`include "constants.vams"
`include "disciplines.vams"

module saaflowheater(vdd, vss, heat, hsense, vctrl, iref2, ibias, trim4, trim3, trim2, trim1, trim0);
inout vdd, vss, heat, hsense, vctrl, iref2, ibias, trim4, trim3, trim2, trim1, trim0;
electrical vdd, vss, heat, hsense, vctrl, iref2, ibias, trim4, trim3, trim2, trim1, trim0;

// Conditions of the parameters below; each parameter p drifts as p + p_t1 dT + p_t2 dT^2 + p_v dV
parameter real tnom = 27;
parameter real vnom = 3.3;

// Reference pins, voltage at zero current behind r_pin
parameter real r_pin = 100;
parameter real i2_pin = 2.0, i2_pin_t1 = 0, i2_pin_t2 = 0, i2_pin_v = 0;
parameter real ibias_pin = 0.8, ibias_pin_t1 = 0, ibias_pin_t2 = 0, ibias_pin_v = 0;

// V-to-I converter: I1 = vtoi_gm (V(vctrl) - vtoi_vos - vtoi_vlog ln(V(vctrl) / 1 V))
// The OTA's offset follows its output, the pass gate, which falls by n U_T for each e-fold of I1 toward
// the fold cascodes' limit, where the OTA's gain drops. At 105 C this adds about 70 uV at 10 mV of control.
parameter real vtoi_gm = 100e-6, vtoi_gm_t1 = 0, vtoi_gm_t2 = 0, vtoi_gm_v = 0;
parameter real vtoi_vos = 0, vtoi_vos_t1 = 0, vtoi_vos_t2 = 0, vtoi_vos_v = 0;
parameter real vtoi_vlog = 0, vtoi_vlog_t1 = 0, vtoi_vlog_t2 = 0, vtoi_vlog_v = 0;

// Quad: I_out I3 / (I1 I2) = 1 + q_err + q_i1 I1 + q_i3 I3 + q_iout I_out
parameter real q_err = 0, q_err_t1 = 0, q_err_t2 = 0, q_err_v = 0;
parameter real q_i1 = 0, q_i1_t1 = 0, q_i1_t2 = 0, q_i1_v = 0;
parameter real q_i3 = 0, q_i3_t1 = 0, q_i3_t2 = 0, q_i3_v = 0;
parameter real q_iout = 0, q_iout_t1 = 0, q_iout_t2 = 0, q_iout_v = 0;

// CCII: V(x) = V(hsense) (1 + x_slope) + x_off, and I3 = I_X (1 + z_err + z_slope V(x))
parameter real x_off = 0, x_off_t1 = 0, x_off_t2 = 0, x_off_v = 0;
parameter real x_slope = 0, x_slope_t1 = 0, x_slope_t2 = 0, x_slope_v = 0;
parameter real z_err = 0, z_err_t1 = 0, z_err_t2 = 0, z_err_v = 0;
parameter real z_slope = 0, z_slope_t1 = 0, z_slope_t2 = 0, z_slope_v = 0;

// R_REF: main resistor and five legs, conductance times (1 + gref_vc V(x))
parameter real gref_main = 86.6e-6, gref_main_t1 = 0, gref_main_t2 = 0, gref_main_v = 0;
parameter real gref_leg4 = 13.4e-6, gref_leg4_t1 = 0, gref_leg4_t2 = 0, gref_leg4_v = 0;
parameter real gref_leg3 = 6.72e-6, gref_leg3_t1 = 0, gref_leg3_t2 = 0, gref_leg3_v = 0;
parameter real gref_leg2 = 3.36e-6, gref_leg2_t1 = 0, gref_leg2_t2 = 0, gref_leg2_v = 0;
parameter real gref_leg1 = 1.68e-6, gref_leg1_t1 = 0, gref_leg1_t2 = 0, gref_leg1_v = 0;
parameter real gref_leg0 = 0.84e-6, gref_leg0_t1 = 0, gref_leg0_t2 = 0, gref_leg0_v = 0;
parameter real gref_vc = 0, gref_vc_t1 = 0, gref_vc_t2 = 0, gref_vc_v = 0;

// Wilson mirror: I(heat) = w_gain I_out (1 + w_iout I_out + w_vout (V(heat) - 1 V)), up to w_clamp
parameter real w_gain = 10, w_gain_t1 = 0, w_gain_t2 = 0, w_gain_v = 0;
parameter real w_iout = 0, w_iout_t1 = 0, w_iout_t2 = 0, w_iout_v = 0;
parameter real w_vout = 0, w_vout_t1 = 0, w_vout_t2 = 0, w_vout_v = 0;
parameter real w_clamp = 4e-3, w_clamp_t1 = 0, w_clamp_t2 = 0, w_clamp_v = 0;

// I3 below which the quad is taken as starved (start-up from zero heater voltage)
parameter real i3_min = 1e-9;

// Control voltage below which the V-to-I's log term is held, below the block bench's 10 mV
parameter real vctrl_min = 1e-3;

real dt, dv, code_bits;
real i1, i2, vh, vx, gref, ix, i3, gain, clamp, iout_ideal, iout, iheat;

analog function real drift;
  input value, t1, t2, sv, dt, dv;
  real value, t1, t2, sv, dt, dv;
  drift = value + t1 * dt + t2 * dt * dt + sv * dv;
endfunction

analog function real bit;
  input level, supply;
  real level, supply;
  bit = (level > 0.5 * supply) ? 1.0 : 0.0;
endfunction

analog begin
  dt = $temperature - `P_CELSIUS0 - tnom;
  dv = V(vdd, vss) - vnom;

  // reference pins
  I(iref2, vss) <+ (V(iref2, vss) - drift(i2_pin, i2_pin_t1, i2_pin_t2, i2_pin_v, dt, dv)) / r_pin;
  I(ibias, vss) <+ (V(ibias, vss) - drift(ibias_pin, ibias_pin_t1, ibias_pin_t2, ibias_pin_v, dt, dv)) / r_pin;
  i2 = max((V(iref2, vss) - drift(i2_pin, i2_pin_t1, i2_pin_t2, i2_pin_v, dt, dv)) / r_pin, 0.0);

  // V-to-I converter
  i1 = max(drift(vtoi_gm, vtoi_gm_t1, vtoi_gm_t2, vtoi_gm_v, dt, dv)
           * (V(vctrl, vss) - drift(vtoi_vos, vtoi_vos_t1, vtoi_vos_t2, vtoi_vos_v, dt, dv)
              - drift(vtoi_vlog, vtoi_vlog_t1, vtoi_vlog_t2, vtoi_vlog_v, dt, dv) * ln(max(V(vctrl, vss), vctrl_min) / 1.0)), 0.0);

  // R_REF at the trim code
  gref = drift(gref_main, gref_main_t1, gref_main_t2, gref_main_v, dt, dv)
       + bit(V(trim4, vss), V(vdd, vss)) * drift(gref_leg4, gref_leg4_t1, gref_leg4_t2, gref_leg4_v, dt, dv)
       + bit(V(trim3, vss), V(vdd, vss)) * drift(gref_leg3, gref_leg3_t1, gref_leg3_t2, gref_leg3_v, dt, dv)
       + bit(V(trim2, vss), V(vdd, vss)) * drift(gref_leg2, gref_leg2_t1, gref_leg2_t2, gref_leg2_v, dt, dv)
       + bit(V(trim1, vss), V(vdd, vss)) * drift(gref_leg1, gref_leg1_t1, gref_leg1_t2, gref_leg1_v, dt, dv)
       + bit(V(trim0, vss), V(vdd, vss)) * drift(gref_leg0, gref_leg0_t1, gref_leg0_t2, gref_leg0_v, dt, dv);

  // CCII: heater voltage onto R_REF, Z copy into the quad
  vh = V(hsense, vss);
  vx = vh * (1 + drift(x_slope, x_slope_t1, x_slope_t2, x_slope_v, dt, dv))
     + drift(x_off, x_off_t1, x_off_t2, x_off_v, dt, dv);
  ix = vx * gref * (1 + drift(gref_vc, gref_vc_t1, gref_vc_t2, gref_vc_v, dt, dv) * vx);
  i3 = max(ix * (1 + drift(z_err, z_err_t1, z_err_t2, z_err_v, dt, dv)
                   + drift(z_slope, z_slope_t1, z_slope_t2, z_slope_v, dt, dv) * vx), i3_min);

  // quad with its residual product error
  // The Wilson's clamp bounds what the quad can draw, which keeps the error terms in their range at start-up.
  gain = drift(w_gain, w_gain_t1, w_gain_t2, w_gain_v, dt, dv);
  clamp = drift(w_clamp, w_clamp_t1, w_clamp_t2, w_clamp_v, dt, dv);
  iout_ideal = min(i1 * i2 / i3, clamp / gain);
  iout = iout_ideal * (1 + drift(q_err, q_err_t1, q_err_t2, q_err_v, dt, dv)
                         + drift(q_i1, q_i1_t1, q_i1_t2, q_i1_v, dt, dv) * i1
                         + drift(q_i3, q_i3_t1, q_i3_t2, q_i3_v, dt, dv) * i3
                         + drift(q_iout, q_iout_t1, q_iout_t2, q_iout_v, dt, dv) * iout_ideal);

  // Wilson mirror into the heater
  iheat = gain * iout * (1 + drift(w_iout, w_iout_t1, w_iout_t2, w_iout_v, dt, dv) * iout
                           + drift(w_vout, w_vout_t1, w_vout_t2, w_vout_v, dt, dv) * (V(heat, vss) - 1.0));
  I(vdd, heat) <+ min(max(iheat, 0.0), clamp);
end

endmodule
