// ----------------------------------------------------------------------------
// calibration_sweep.sv   model calibrated at one RC, then its sine response
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_sweep;

  localparam real STEP      = 5e-9;

  real        inp = 0.4, inn = 0.4, outp, outn;
  real        vref = 0.8, iref = 10e-6;
  logic       clk = 1'b0, rst_n = 1'b0, range = 1'b1, code_load = 1'b0;
  logic [5:0] code_in = 6'd32;
  logic [5:0] code;
  logic       cal_done, cal_error;

  betony_rnm #(.STEP(STEP)) dut (.*);

  always #10 clk = !clk;

  real scale, frequency, gain_re, gain_im;
  int  points, file, held;
  string path;

  `include "sine_point.svh"

  // one range, sines from a thirtieth to three times its design corner
  task automatic sweep(input bit high, input string name);
    real corner;
    corner = high ? 1e6 : 1e5;
    range  = high;
    file   = $fopen(name, "w");
    for (int point = 0; point < points; point++) begin
      sine_point(corner / 30.0 * 90.0 ** (real'(point) / (points - 1)), 3.0 / corner, STEP,
                 frequency, gain_re, gain_im);
      $fdisplay(file, "%.9e %.9e %.9e", frequency, gain_re, gain_im);
    end
    $fclose(file);
  endtask

  initial begin
    if (!$value$plusargs("rc=%f", scale) || !$value$plusargs("points=%d", points) ||
        !$value$plusargs("held=%d", held) || !$value$plusargs("prefix=%s", path)) begin
      $display("calibration_sweep: a plusarg is missing");
      $fatal(1);
    end
    dut.analog.rc_scale = scale;
    dut.analog.retune();

    // calibrated, or the code held by code_load
    code_load = held >= 0;
    code_in   = held >= 0 ? held[5:0] : 6'd0;
    #100 rst_n = 1'b1;
    // Calibration ends on a clock edge, a whole number of steps, so the
    // bench keeps waking half a step before each model step.
    wait (cal_done === 1'b1);
    #100;
    $display("code = %0d", code);
    $display("cal_error = %0d", cal_error);

    sweep(1'b1, {path, "_high.txt"});
    sweep(1'b0, {path, "_low.txt"});
    $finish;
  end

endmodule
