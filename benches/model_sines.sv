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

  // Sine of 50 mV differential peak, one frequency at a time. After a
  // settling time the output is correlated with sine and cosine over one
  // whole period, which gives the complex gain.
  localparam real AMPLITUDE = 0.05;
  localparam real PI        = 3.14159265358979;

  real start_hz, stop_hz, settle_s, step_s, frequency, period, phase;
  real in_phase, quadrature, output_diff;
  int  points, samples, settle_steps, code, high, file;
  string path;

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
      frequency = start_hz * (stop_hz / start_hz) ** (real'(point) / (points - 1));
      period    = 1.0 / frequency;
      samples   = $rtoi(period / step_s + 0.5);
      period    = samples * step_s;
      frequency = 1.0 / period;
      in_phase   = 0.0;
      quadrature = 0.0;
      settle_steps = $rtoi(settle_s / period + 1.0) * samples;

      // The model steps half a step after the bench, so at each wake the
      // bench reads the output of the step just taken and sets the input of
      // the next.
      for (int index = 0; index < settle_steps + samples; index++) begin
        if (index >= settle_steps) begin
          phase       = 2.0 * PI * frequency * (index - 0.5) * step_s;
          output_diff = outp - outn;
          in_phase   += output_diff * $sin(phase);
          quadrature += output_diff * $cos(phase);
        end
        drive((index + 0.5) * step_s, frequency);
        #(step_s * 1e9);
      end
      in_phase   *= 2.0 / samples / (2.0 * AMPLITUDE);
      quadrature *= 2.0 / samples / (2.0 * AMPLITUDE);
      $fdisplay(file, "%.9e %.9e %.9e", frequency, in_phase, quadrature);
    end
    $fclose(file);
    $finish;
  end

  task automatic drive(input real at, input real hz);
    inp = 0.4 + AMPLITUDE * $sin(2.0 * PI * hz * at);
    inn = 0.4 - AMPLITUDE * $sin(2.0 * PI * hz * at);
  endtask

endmodule
