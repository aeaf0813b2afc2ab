// ----------------------------------------------------------------------------
// model_sines.sv   sine response of the biquad model, one range
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

`ifdef MODEL_PARAMETER_FILE
`include "model_parameters.svh"
`else
`define MODEL_PARAMETERS
`endif

module model_sines;

  real        inp = 0.4, inn = 0.4, outp, outn;
  real        vref = 0.8, iref = 10e-6;
  logic       hi = 1'b1, rnd = 1'b1, cal = 1'b0, reset = 1'b0;
  logic       sample = 1'b0, strobe = 1'b0, dec;
  logic [5:0] trim = 6'd32;

  biquad_rnm #(`MODEL_PARAMETERS) dut (.*);

  real start_hz, stop_hz, settle_s, step_s, frequency, gain_re, gain_im;
  int  points, code, high, file;
  string path;

  `include "sine_point.svh"

  initial begin
    if (!$value$plusargs("start=%f", start_hz) || !$value$plusargs("stop=%f", stop_hz) ||
        !$value$plusargs("points=%d", points) || !$value$plusargs("settle=%f", settle_s) ||
        !$value$plusargs("step=%f", step_s) || !$value$plusargs("code=%d", code) ||
        !$value$plusargs("high=%d", high) || !$value$plusargs("out=%s", path)) begin
      $display("model_sines: a plusarg is missing");
      $fatal(1);
    end
    hi   = high[0];
    trim = code[5:0];
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("model_sines: cannot write %s", path);
      $fatal(1);
    end

    for (int point = 0; point < points; point++) begin
      sine_point(start_hz * (stop_hz / start_hz) ** (real'(point) / (points - 1)), settle_s, step_s,
                 frequency, gain_re, gain_im);
      $fdisplay(file, "%.9e %.9e %.9e", frequency, gain_re, gain_im);
    end
    $fclose(file);
    $finish;
  end

endmodule
