// ----------------------------------------------------------------------------
// cal_logic_cosim.sv   cal_logic with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ns

// The co-simulation ticks at 1 ns, under d_cosim's output delay in the logic
// cell, so that no output falls before ngspice's time. d_cosim cannot rewind
// Icarus when ngspice rejects a step, and it reports an error for any rewind
// of more than one tick, which the 1 ps tick of the first cut met at
// slow_cold. The logic has no delays, so its events still follow the analog
// clock edges.

// Bit order, fixed for the logic cell:
//
//   inputs[0]      clk          outputs[5:0]   code[5:0]
//   inputs[1]      rst_n        outputs[6]     rnd
//   inputs[2]      range        outputs[7]     cal
//   inputs[3]      code_load    outputs[8]     reset
//   inputs[4]      dec          outputs[9]     sample
//   inputs[10:5]   code_in[5:0] outputs[10]    strobe
//                               outputs[11]    hi
//                               outputs[12]    cal_done
//                               outputs[13]    cal_error
module cal_logic_cosim (
  input  logic [10:0] inputs,
  output logic [13:0] outputs
);

  cal_logic core (
    .clk       (inputs[0]),
    .rst_n     (inputs[1]),
    .range     (inputs[2]),
    .code_load (inputs[3]),
    .dec       (inputs[4]),
    .code_in   (inputs[10:5]),
    .code      (outputs[5:0]),
    .rnd       (outputs[6]),
    .cal       (outputs[7]),
    .reset     (outputs[8]),
    .sample    (outputs[9]),
    .strobe    (outputs[10]),
    .hi        (outputs[11]),
    .cal_done  (outputs[12]),
    .cal_error (outputs[13])
  );

endmodule
