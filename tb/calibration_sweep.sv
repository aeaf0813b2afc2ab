// ----------------------------------------------------------------------------
// calibration_sweep.sv   model calibrated at one RC, then its sine response
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_sweep;

  localparam real AMPLITUDE = 0.05;
  localparam real PI        = 3.14159265358979;
  localparam real STEP      = 5e-9;

  real        inp = 0.4, inn = 0.4, outp, outn;
  real        vref = 0.8, iref = 10e-6;
  logic       clk = 1'b0, rst_n = 1'b0, range = 1'b1, code_load = 1'b0;
  logic [5:0] code_in = 6'd32;
  logic [5:0] code;
  logic       cal_done, cal_error;

  betony_rnm #(.STEP(STEP)) dut (.*);

  always #10 clk = !clk;

  real scale, frequency, period, phase, in_phase, quadrature, output_diff;
  int  points, samples, settle_steps, file, held;
  string path;

  // One range, sines from a thirtieth to three times its design corner. The
  // bench wakes on whole steps, half a step before each model step, since
  // calibration ends on a clock edge.
  task automatic sweep(input bit high, input string name);
    real corner;
    corner = high ? 1e6 : 1e5;
    range = high;
    file = $fopen(name, "w");
    for (int point = 0; point < points; point++) begin
      frequency  = corner / 30.0 * 90.0 ** (real'(point) / (points - 1));
      samples    = $rtoi(1.0 / frequency / STEP + 0.5);
      period     = samples * STEP;
      frequency  = 1.0 / period;
      settle_steps = $rtoi(3.0 / corner / period + 1.0) * samples;
      in_phase   = 0.0;
      quadrature = 0.0;
      for (int index = 0; index < settle_steps + samples; index++) begin
        if (index >= settle_steps) begin
          phase       = 2.0 * PI * frequency * (index - 0.5) * STEP;
          output_diff = outp - outn;
          in_phase   += output_diff * $sin(phase);
          quadrature += output_diff * $cos(phase);
        end
        inp = 0.4 + AMPLITUDE * $sin(2.0 * PI * frequency * (index + 0.5) * STEP);
        inn = 0.4 - AMPLITUDE * $sin(2.0 * PI * frequency * (index + 0.5) * STEP);
        #(STEP * 1e9);
      end
      $fdisplay(file, "%.9e %.9e %.9e", frequency, in_phase / samples / AMPLITUDE,
                quadrature / samples / AMPLITUDE);
    end
    $fclose(file);
    inp = 0.4;
    inn = 0.4;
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
    wait (cal_done === 1'b1);
    #100;
    $display("code = %0d", code);
    $display("cal_error = %0d", cal_error);

    sweep(1'b1, {path, "_high.txt"});
    sweep(1'b0, {path, "_low.txt"});
    $finish;
  end

endmodule
