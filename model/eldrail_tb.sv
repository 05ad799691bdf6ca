`timescale 1ns / 1ps

module eldrail_tb;

  localparam real TWO_PI = 6.283185307179586;
  localparam int NOISE_SETTLE = 5000;
  localparam int NOISE_SAMPLES = 30000;

  real vdd = 3.3;
  real vin, vref, iload, vout;
  real noisy_vin, noisy_iload, noisy_vout;
  logic pgood, noisy_pgood;
  int failures = 0;

  eldrail #(
`include "eldrail_parameters.svh"
    , .NOISE_GAIN(0.0)
  ) dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout), .pgood(pgood));

  // high_supply_v copy with its output noise, at a steady 10 mA
  eldrail #(
`include "eldrail_parameters.svh"
    , .NOISE_GAIN(1.0), .SEED(64'd20261221)
  ) noisy (.vin(noisy_vin), .vref(vref), .iload(noisy_iload), .vout(noisy_vout), .pgood(noisy_pgood));

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input string name, input real value, input real low, input real high);
    $display("%s = %.6f", name, value);
    if (!(value >= low && value <= high)) begin
      $display("FAIL %s = %.6f outside %.4f to %.4f", name, value, low, high);
      failures++;
    end
  endtask

  task automatic ramp_vin(input real target, input real time_ns);
    real start;
    int steps;
    start = vin;
    steps = int'(time_ns / 10.0);
    for (int k = 1; k <= steps; k++) begin
      #10;
      vin = start + (target - start) * k / steps;
    end
  endtask

  task automatic ramp_iload(input real target, input real time_ns);
    real start;
    int steps;
    start = iload;
    steps = int'(time_ns);
    for (int k = 1; k <= steps; k++) begin
      #1;
      iload = start + (target - start) * k / steps;
    end
  endtask

  // unknown power-good
  initial begin
    #1;
    forever begin
      if ($isunknown(pgood) || $isunknown(noisy_pgood)) begin
        $display("FAIL pgood unknown at %0t", $realtime);
        failures++;
      end
      #100;
    end
  end

  // power-good rises and the thresholds on the ramps
  int pg_rises = 0;
  real pg_rise_v = 0.0, pg_fall_v = 0.0;
  bit record_rise = 1'b0, record_fall = 1'b0;
  always @(posedge pgood) begin
    pg_rises++;
    if (record_rise) pg_rise_v = vout;
  end
  always @(negedge pgood) if (record_fall) pg_fall_v = vout;

  // output extremes after each load edge
  real lowest, highest;
  bit track = 1'b0;
  always @(vout) if (track) begin
    if (vout < lowest) lowest = vout;
    if (vout > highest) highest = vout;
  end

  // output extremes over a 1 us load edge and the 0.5 us after it
  task automatic load_edge(input real target, output real start);
    start = vout;
    lowest = vout;
    highest = vout;
    track = 1'b1;
    ramp_iload(target, 1000.0);
    #500;
    track = 1'b0;
  endtask

  // noise from 10 Hz to 100 kHz, high_supply_v-order band edges
  real noise_sum = 0.0;
  int noise_count = 0;
  initial begin
    real rate, k_high, k_low, a1, a2, b0, b1, b2, x1, x2, y1, y2, z1, z2, w1, w2, x, y, z;
    real c0, c1, c2, d1, d2;
    rate = 2.5e5;
    k_high = $tan(3.141592653589793 * 10.0 / rate);
    k_low = $tan(3.141592653589793 * 1.0e5 / rate);
    // butterworth high-pass at 10 Hz
    b0 = 1.0 / (1.0 + 1.4142135623730951 * k_high + k_high * k_high);
    b1 = -2.0 * b0;
    b2 = b0;
    a1 = 2.0 * (k_high * k_high - 1.0) * b0;
    a2 = (1.0 - 1.4142135623730951 * k_high + k_high * k_high) * b0;
    // butterworth low-pass at 100 kHz
    c0 = k_low * k_low / (1.0 + 1.4142135623730951 * k_low + k_low * k_low);
    c1 = 2.0 * c0;
    c2 = c0;
    d1 = 2.0 * (k_low * k_low - 1.0) / (1.0 + 1.4142135623730951 * k_low + k_low * k_low);
    d2 = (1.0 - 1.4142135623730951 * k_low + k_low * k_low) / (1.0 + 1.4142135623730951 * k_low + k_low * k_low);
    x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0; z1 = 0.0; z2 = 0.0; w1 = 0.0; w2 = 0.0;
    #4000.5;
    x = noisy_vout;
    x1 = x; x2 = x;
    for (int n = 0; n < NOISE_SAMPLES + NOISE_SETTLE; n++) begin
      #4000;
      x = noisy_vout;
      y = b0 * x + b1 * x1 + b2 * x2 - a1 * y1 - a2 * y2;
      x2 = x1; x1 = x; y2 = y1; y1 = y;
      z = c0 * y + c1 * w1 + c2 * w2 - d1 * z1 - d2 * z2;
      w2 = w1; w1 = y; z2 = z1; z1 = z;
      if (n >= NOISE_SETTLE) begin
        noise_sum += z * z;
        noise_count++;
      end
    end
  end

  initial begin
    real reference, settled_v, low_supply_v, high_supply_v, in_phase, quadrature, amplitude, t0;

    if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
    vin = vdd;
    vref = 1.2;
    iload = 100.0e-6;
    noisy_vin = vdd;
    noisy_iload = 10.0e-3;
    #2000;

    // load edges from the operating point, 1 us each way
    load_edge(20.0e-3, reference);
    check("undershoot_mv", 1000.0 * (reference - lowest), 0.0, 200.0);
    #8500;
    load_edge(100.0e-6, reference);
    check("overshoot_mv", 1000.0 * (highest - reference), 0.0, 200.0);
    #3500;

    // 20 mA at 2.1 V
    iload = 20.0e-3;
    ramp_vin(2.1, 2000.0);
    #6000;
    check("dropout_vout_v", vout, 1.764, 1.836);

    // power-good on slow input ramps, 20 mV/us
    record_fall = 1'b1;
    ramp_vin(1.65, 22500.0);
    record_fall = 1'b0;
    check("pg_fall_v", pg_fall_v, 1.595, 1.645);
    iload = 100.0e-6;
    #2000;
    record_rise = 1'b1;
    ramp_vin(1.9, 12500.0);
    record_rise = 1'b0;
    check("pg_rise_v", pg_rise_v, 1.70, 1.755);

    // supply rejection at 2.4 V and 10 mA
    iload = 10.0e-3;
    ramp_vin(2.4, 2000.0);
    #8000;
    low_supply_v = vout;
    ramp_vin(2.5, 1000.0);
    #8000;
    high_supply_v = vout;
    check("psrr_dc_db", 20.0 * $log10(0.1 / abs_real(high_supply_v - low_supply_v)), 50.0, 1000.0);
    ramp_vin(2.4, 1000.0);
    #8000;
    settled_v = vout;
    in_phase = 0.0;
    quadrature = 0.0;
    t0 = $realtime;
    for (int n = 0; n < 4000; n++) begin
      vin = 2.4 + 0.01 * $sin(TWO_PI * 1.0e5 * ($realtime - t0) * 1.0e-9);
      #10;
      if (n >= 1000) begin
        in_phase += (vout - settled_v) * $sin(TWO_PI * 1.0e5 * ($realtime - t0) * 1.0e-9);
        quadrature += (vout - settled_v) * $cos(TWO_PI * 1.0e5 * ($realtime - t0) * 1.0e-9);
      end
    end
    amplitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / 3000.0;
    check("psrr_100k_db", 20.0 * $log10(0.01 / amplitude), 26.0, 1000.0);
    vin = 2.4;
    #2000;

    // power cycle, 10 us ramps at 0.1 mA
    ramp_vin(0.0, 10000.0);
    #5000;
    pg_rises = 0;
    ramp_vin(vdd, 10000.0);
    #10000;
    check("powerup_vout_v", vout, 1.764, 1.836);
    check("pg_rises", pg_rises, 1, 1);

    // noise record of the second copy
    wait (noise_count == NOISE_SAMPLES);
    check("noise_uvrms", 1.0e6 * $sqrt(noise_sum / noise_count), 0.0, 80.0);

    $display("model_failures = %0d", failures);
    if (failures != 0) $fatal(1, "eldrail model: %0d checks failed", failures);
    $finish;
  end

endmodule
