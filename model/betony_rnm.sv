// ----------------------------------------------------------------------------
// betony_rnm.sv   betony-biquad model with the IP's ports
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module betony_rnm #(
  parameter real STEP = 0.5e-9
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  real        vref,
  input  real        iref,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range,
  input  logic [5:0] code_in,
  input  logic       code_load,
  output logic [5:0] code,
  output logic       cal_done,
  output logic       cal_error
);

  wire hi, rnd, cal, reset, sample, strobe, dec;

  biquad_rnm #(.STEP(STEP)) analog (
    .inp    (inp),
    .inn    (inn),
    .outp   (outp),
    .outn   (outn),
    .vref   (vref),
    .iref   (iref),
    .hi     (hi),
    .trim   (code),
    .rnd    (rnd),
    .cal    (cal),
    .reset  (reset),
    .sample (sample),
    .strobe (strobe),
    .dec    (dec)
  );

  cal_logic logic_block (
    .clk       (clk),
    .rst_n     (rst_n),
    .range     (range),
    .code_load (code_load),
    .dec       (dec),
    .code_in   (code_in),
    .code      (code),
    .rnd       (rnd),
    .cal       (cal),
    .reset     (reset),
    .sample    (sample),
    .strobe    (strobe),
    .hi        (hi),
    .cal_done  (cal_done),
    .cal_error (cal_error)
  );

endmodule
