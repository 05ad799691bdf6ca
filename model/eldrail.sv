`timescale 1ns / 1ps

module eldrail #(
  // divider and load capacitor
  parameter real RATIO = 0.6667,
  parameter real R_DIVIDER = 225.0e3,
  parameter real C_OUT = 100.0e-12,

  // pass device, EKV form with the source on vin
  parameter real IS_PASS = 30.0e-3,
  parameter real VT_PASS = 1.0,
  parameter real N_PASS = 1.5,
  parameter real THETA_PASS = 0.3,
  parameter real LAMBDA_PASS = 0.05,
  parameter real UT = 25.85e-3,
  parameter real VSG_LIGHT = 0.84,
  parameter real VSG_HEAVY = 1.28,
  parameter real C_GS_LIGHT = 1.5e-12,
  parameter real C_GS_HEAVY = 4.0e-12,
  parameter real C_GD_LIGHT = 1.3e-12,
  parameter real C_GD_HEAVY = 1.5e-12,
  parameter real C_GATE_WIRE = 0.5e-12,

  // error amplifier
  parameter real E_OFFSET = 0.0,
  parameter real GM_EA = 140.0e-6,
  parameter real I_TAIL = 10.0e-6,
  parameter real I_BOOST = 33.0e-6,
  parameter real E_BOOST = 0.14,
  parameter real W_BOOST = 0.03,
  parameter real F_EA = 5.0e6,
  parameter real G_OUT = 80.0e-9,
  parameter real GATE_REF = 2.46,
  parameter real VIN_REF = 3.3,
  parameter real SUPPLY_SHARE = 1.0,
  parameter real GATE_MIN = 0.35,
  parameter real GATE_TOP = 0.1,
  parameter real C_EA = 0.5e-12,

  // cascode miller path and direct miller capacitor
  parameter real C_C = 5.0e-12,
  parameter real GM_CASC = 370.0e-6,
  parameter real I_CASC = 22.0e-6,
  parameter real C_M = 1.0e-12,

  // fvf stage: m5, m24 with the x servo, c1
  parameter real C_1 = 1.5e-12,
  parameter real C_X = 0.3e-12,
  parameter real GM_5 = 50.0e-6,
  parameter real I_5 = 7.6e-6,
  parameter real G_X = 33.0e-6,
  parameter real TAU_HOLD = 7.5e-6,
  parameter real X_REF = 1.2,

  // output noise, white plus flicker
  parameter real NOISE_WHITE = 100.0e-9,
  parameter real NOISE_CORNER = 100.0,
  parameter real NOISE_GAIN = 1.0,
  parameter longint unsigned SEED = 64'd1,

  // power-good
  parameter real PG_RISE = 1.725,
  parameter real PG_FALL = 1.620,
  parameter real PG_DELAY = 30.0e-9,
  parameter real PG_VIN_MIN = 1.7,

  // solver
  parameter real STEP_NS = 1.0,
  parameter real IMPLICIT = 0.5,
  parameter real NOISE_STEP_NS = 4000.0
) (
  input real vin,
  input real vref,
  input real iload,
  output real vout,
  output logic pgood
);

  localparam real TWO_PI = 6.283185307179586;
  localparam int POLES = 5;

  real dt;
  real v_out, gate, x;
  real i_ea_lag, q_cc, hold;
  real lag_factor;
  real vin_last;
  real v_noise;
  real pg_timer;
  bit settled;

  // pass device
  // returns the current with its transconductance and output conductance
  task automatic pass_device(input real vsg, input real vsd, output real current, output real gm,
                             output real gds);
    real vp, forward, reverse, grow_forward, grow_reverse, log_forward, log_reverse, slope_forward;
    real slope_reverse, mobility, channel;
    vp = (vsg - VT_PASS) / N_PASS;
    forward = 0.5 * vp / UT;
    reverse = 0.5 * (vp - vsd) / UT;
    if (forward > 30.0) begin
      log_forward = forward;
      slope_forward = forward;
    end else begin
      grow_forward = $exp(forward);
      log_forward = $ln(1.0 + grow_forward);
      slope_forward = log_forward * grow_forward / (1.0 + grow_forward);
    end
    if (reverse > 30.0) begin
      log_reverse = reverse;
      slope_reverse = reverse;
    end else begin
      grow_reverse = $exp(reverse);
      log_reverse = $ln(1.0 + grow_reverse);
      slope_reverse = log_reverse * grow_reverse / (1.0 + grow_reverse);
    end
    channel = 1.0 + LAMBDA_PASS * vsd;
    mobility = 1.0 / (1.0 + THETA_PASS * (vp > 0.0 ? vp : 0.0));
    current = IS_PASS * (log_forward * log_forward - log_reverse * log_reverse) * channel * mobility;
    gm = IS_PASS * (slope_forward - slope_reverse) / (N_PASS * UT) * channel * mobility;
    if (vp > 0.0) gm = gm - current * THETA_PASS * mobility / N_PASS;
    gds = IS_PASS * slope_reverse / UT * channel * mobility
          + IS_PASS * (log_forward * log_forward - log_reverse * log_reverse) * LAMBDA_PASS * mobility;
  endtask

  function automatic real interpolate(input real vsg, input real light, input real heavy);
    real share;
    share = (vsg - VSG_LIGHT) / (VSG_HEAVY - VSG_LIGHT);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return light + share * (heavy - light);
  endfunction

  // amplifier transfer, with the slew boost past E_BOOST
  function automatic real ea_current(input real error);
    return I_TAIL * $tanh(GM_EA * error / I_TAIL)
           + 0.5 * I_BOOST * ($tanh((error - E_BOOST) / W_BOOST) + $tanh((error + E_BOOST) / W_BOOST));
  endfunction

  task automatic m5(input real drop, output real current, output real gm);
    real overdrive;
    overdrive = 2.0 * I_5 / GM_5 + drop;
    if (overdrive <= 0.0) begin
      current = 0.0;
      gm = 0.0;
    end else begin
      current = 0.25 * GM_5 * GM_5 / I_5 * overdrive * overdrive;
      gm = 0.5 * GM_5 * GM_5 / I_5 * overdrive;
    end
  endtask

  function automatic real load_current(input real v);
    if (v <= 0.0) return 0.0;
    if (v < 0.1) return iload * v / 0.1;
    return iload;
  endfunction

  function automatic real amp_current(input real i_lag, input real g, input real supply);
    real i_amp;
    i_amp = i_lag - G_OUT * (g - GATE_REF - SUPPLY_SHARE * (supply - VIN_REF));
    if (g <= GATE_MIN && i_amp < 0.0) i_amp = 0.0;
    if (g >= supply - GATE_TOP && i_amp > 0.0) i_amp = 0.0;
    return i_amp;
  endfunction

  // operating point for the inputs at time zero
  task automatic operating_point();
    real low, high, v, g, e, i_load_total, balance, i_pass, gm_pass, gds_pass;
    low = 0.0;
    high = vin;
    for (int k = 0; k < 80; k++) begin
      v = 0.5 * (low + high);
      e = RATIO * v - vref - E_OFFSET;
      g = GATE_REF + SUPPLY_SHARE * (vin - VIN_REF) + ea_current(e) / G_OUT;
      if (g < GATE_MIN) g = GATE_MIN;
      if (g > vin - GATE_TOP) g = vin - GATE_TOP;
      i_load_total = load_current(v) + v / R_DIVIDER + I_5;
      pass_device(vin - g, vin - v, i_pass, gm_pass, gds_pass);
      balance = i_pass - i_load_total;
      if (balance > 0.0) low = v;
      else high = v;
    end
    v_out = v;
    gate = g;
    e = RATIO * v - vref - E_OFFSET;
    i_ea_lag = ea_current(e);
    q_cc = v;
    hold = v;
    x = X_REF;
  endtask

  initial begin
    dt = STEP_NS * 1.0e-9;
    lag_factor = 1.0 - $exp(-TWO_PI * F_EA * dt);
    pgood = 1'b0;
    pg_timer = 0.0;
    v_noise = 0.0;
    settled = 1'b0;
    #0;
    operating_point();
    vin_last = vin;
    vout = v_out + v_noise;
  end

  // loop
  // the node voltages take a linearly implicit euler step, (C - dt J) dv = dt i, so that the pass
  // device's output conductance in dropout does not limit the step
  always begin
    real vsg, vsd, c_gs, c_gd, i_pass, gm_pass, gds_pass, error, i_amp, i_cc, g_cc, i5, g5;
    real a11, a12, a13, a21, a22, a23, a31, a32, a33, r1, r2, r3, det, d_out, d_gate, d_x, dvin;
    real pg_target, delta;

    if (settled) @(vin or vref or iload);
    #(STEP_NS);

    dvin = (vin - vin_last) / dt;
    vin_last = vin;
    vsg = vin - gate;
    vsd = vin - v_out;
    c_gs = interpolate(vsg, C_GS_LIGHT, C_GS_HEAVY);
    c_gd = interpolate(vsg, C_GD_LIGHT, C_GD_HEAVY);
    pass_device(vsg, vsd, i_pass, gm_pass, gds_pass);

    error = RATIO * v_out - vref - E_OFFSET;
    i_amp = amp_current(i_ea_lag, gate, vin);
    i_cc = GM_CASC * (v_out - q_cc);
    g_cc = GM_CASC;
    if (i_cc > I_CASC) begin
      i_cc = I_CASC;
      g_cc = 0.0;
    end
    m5(v_out - hold, i5, g5);

    // node currents
    r1 = i_pass - load_current(v_out) - v_out / R_DIVIDER - i5 - i_cc;
    r2 = i_amp + i_cc + c_gs * dvin;
    r3 = i5 - I_5 - G_X * (x - X_REF);

    // capacitance matrix of vout, gate and x, less dt times the conductances
    a11 = C_OUT + c_gd + C_M + IMPLICIT * dt * (gds_pass + 1.0 / R_DIVIDER + g5 + g_cc);
    a12 = -(c_gd + C_M) + IMPLICIT * dt * gm_pass;
    a13 = 0.0;
    a21 = -(c_gd + C_M) - IMPLICIT * dt * g_cc;
    a22 = c_gs + c_gd + C_M + C_1 + C_EA + C_GATE_WIRE + IMPLICIT * dt * G_OUT;
    a23 = -C_1;
    a31 = -IMPLICIT * dt * g5;
    a32 = -C_1;
    a33 = C_1 + C_X + IMPLICIT * dt * G_X;
    det = a11 * (a22 * a33 - a23 * a32) - a12 * (a21 * a33 - a23 * a31) + a13 * (a21 * a32 - a22 * a31);
    d_out = (r1 * (a22 * a33 - a23 * a32) - a12 * (r2 * a33 - a23 * r3) + a13 * (r2 * a32 - a22 * r3)) / det;
    d_gate = (a11 * (r2 * a33 - a23 * r3) - r1 * (a21 * a33 - a23 * a31) + a13 * (a21 * r3 - r2 * a31)) / det;
    d_x = (a11 * (a22 * r3 - r2 * a32) - a12 * (a21 * r3 - r2 * a31) + r1 * (a21 * a32 - a22 * a31)) / det;

    v_out = v_out + dt * d_out;
    gate = gate + dt * d_gate;
    x = x + dt * d_x;
    i_ea_lag = i_ea_lag + (ea_current(error) - i_ea_lag) * lag_factor;
    q_cc = q_cc + dt * i_cc / C_C;
    hold = hold + (v_out - hold) * dt / TAU_HOLD;
    if (v_out < 0.0) v_out = 0.0;

    // power-good
    if (vin < PG_VIN_MIN) pg_target = 0.0;
    else if (pgood) pg_target = (v_out > PG_FALL) ? 1.0 : 0.0;
    else pg_target = (v_out > PG_RISE) ? 1.0 : 0.0;
    if ((pg_target > 0.5) != pgood) begin
      pg_timer = pg_timer + dt;
      if (pg_timer >= PG_DELAY) begin
        pgood = pg_target > 0.5;
        pg_timer = 0.0;
      end
    end else pg_timer = 0.0;

    vout = v_out + v_noise;
    delta = dt * ((d_out < 0.0 ? -d_out : d_out) + (d_gate < 0.0 ? -d_gate : d_gate)
                  + (d_x < 0.0 ? -d_x : d_x)) + (v_out - hold < 0.0 ? hold - v_out : v_out - hold);
    settled = (delta < 1.0e-9) && (pg_timer == 0.0) && (dvin == 0.0);
  end

  // output noise
  // flicker is a sum of one-pole sources a decade apart, weighted so that their sum falls as 1/f
  longint unsigned random_state = SEED;
  real flicker [POLES];

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // box-muller, two normal draws from each pair of uniform ones
  real spare = 0.0;
  bit has_spare = 1'b0;

  function automatic real gaussian();
    real radius, angle;
    if (has_spare) begin
      has_spare = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = TWO_PI * uniform();
    spare = radius * $sin(angle);
    has_spare = 1'b1;
    return radius * $cos(angle);
  endfunction

  real flicker_weight [POLES];
  real flicker_factor [POLES];
  real white_weight;

  initial begin
    real rate, pole;
    rate = 1.0e9 / NOISE_STEP_NS;
    white_weight = NOISE_GAIN * NOISE_WHITE * $sqrt(0.5 * rate);
    pole = 1.0;
    for (int k = 0; k < POLES; k++) begin
      flicker[k] = 0.0;
      flicker_weight[k] = NOISE_GAIN * NOISE_WHITE * $sqrt(NOISE_CORNER * $ln(10.0) / 3.141592653589793
                                                          / pole * rate);
      flicker_factor[k] = 1.0 - $exp(-TWO_PI * pole / rate);
      pole = pole * 10.0;
    end
  end

  always begin
    real sum;
    #(NOISE_STEP_NS);
    if (NOISE_GAIN != 0.0) begin
      sum = white_weight * gaussian();
      for (int k = 0; k < POLES; k++) begin
        flicker[k] = flicker[k] + (flicker_weight[k] * gaussian() - flicker[k]) * flicker_factor[k];
        sum = sum + flicker[k];
      end
      v_noise = sum;
      vout = v_out + v_noise;
    end
  end


endmodule
