`timescale 1ns / 1ps

module eldrail_noise_tb;

  localparam real SAMPLE_NS = 4000.0;

  real vdd = 3.3;
  real seconds = 4.0;
  real vin, vref, iload, vout;
  logic pgood;
  int file;

  eldrail #(
`include "eldrail_parameters.svh"
    , .NOISE_STEP_NS(SAMPLE_NS), .SEED(64'd20261221)
  ) dut (.vin(vin), .vref(vref), .iload(iload), .vout(vout), .pgood(pgood));

  // output samples at 10 mA, one a noise step, half a step after each update
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
    if (!$value$plusargs("seconds=%f", seconds)) seconds = 4.0;
    vin = vdd;
    vref = 1.2;
    iload = 10.0e-3;
    file = $fopen("noise_record.txt", "w");
    $fwrite(file, "# sample interval %.1f ns\n", SAMPLE_NS);
    #(0.5 * SAMPLE_NS);
    repeat (int'(seconds * 1.0e9 / SAMPLE_NS)) begin
      #(SAMPLE_NS);
      $fwrite(file, "%.9e\n", vout);
    end
    $fclose(file);
    $finish;
  end

endmodule
