// ----------------------------------------------------------------------------
// cal_logic_tb.sv   self-checking testbench for the calibration sequencer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_logic_tb;

  // ==========================================================================
  // Device under test
  // ==========================================================================
  localparam real PERIOD      = 20.0;
  localparam int  SYNC_CYCLES = 3;
  localparam int  CAL_CYCLES  = 432;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       range = 1'b0;
  logic       code_load = 1'b0;
  logic       dec = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       rnd, cal, reset, sample, strobe, hi, cal_done, cal_error;

  cal_logic dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ==========================================================================
  // Plant
  // ==========================================================================
  // The capacitance grows with the code, so a code below the true threshold
  // ramps past the comparator threshold and reads dec = 1.
  typedef enum int {IDEAL, NOISY, DEAD_THEN_LIVE} plant_t;

  plant_t plant       = IDEAL;
  int     true_code   = 28;
  real    threshold   = 28.0;
  real    noise_lsb   = 0.45;
  int     dead_ramps  = 0;
  int     strobes     = 0;
  int     seed        = 7;

  always @(negedge rst_n) strobes = 0;

  always @(posedge strobe) begin
    real offset;
    strobes++;
    #1;
    case (plant)
      IDEAL:
        dec = (code < true_code);
      NOISY: begin
        offset = noise_lsb * (2.0 * ($urandom(seed) % 10000) / 9999.0 - 1.0);
        seed++;
        dec = (code + offset < threshold);
      end
      DEAD_THEN_LIVE:
        dec = (strobes > dead_ramps) && (code < true_code);
    endcase
  end

  // ==========================================================================
  // Checks
  // ==========================================================================
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition)
      passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (code %b rnd %b cal %b reset %b sample %b strobe %b hi %b done %b error %b)",
               $time, what, code, rnd, cal, reset, sample, strobe, hi, cal_done, cal_error);
    end
  endtask

  function automatic bit outputs_known();
    return (^{code, rnd, cal, reset, sample, strobe, hi, cal_done, cal_error}) !== 1'bx;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Reset state with the pins acting at once
  task automatic check_in_reset(input string where);
    check(outputs_known(), {where, ": outputs known in reset"});
    check(!cal && !cal_done && !cal_error && !reset && !sample && !strobe,
          {where, ": reset state"});
    check(rnd, {where, ": rounding unit in while in reset"});
    range = 1'b0; #1;
    check(!hi, {where, ": range 0 applies in reset"});
    range = 1'b1; #1;
    check(hi, {where, ": range 1 applies in reset"});
    code_load = 1'b1; code_in = 6'd45; #1;
    check(code == 6'd45, {where, ": code_in applies in reset"});
    code_load = 1'b0; #1;
    check(code == 6'd32, {where, ": code 32 in reset"});
  endtask

  // Full calibration from a rising rst_n, with the sequence checked cycle by
  // cycle and the pins toggled throughout.
  task automatic calibrate(output int result, output bit error);
    int ramp_strobes;
    int cycle;
    int ramp;
    logic [31:0] pins;
    bit shape_ok;
    bit ramp_ok;
    bit skip_ok;
    shape_ok = 1'b1;
    ramp_strobes = 0;

    @(negedge clk);
    rst_n = 1'b1;
    cycles(SYNC_CYCLES);
    check(cal && reset && sample && !strobe && code == 6'd32 && hi && !rnd,
          "settle starts after the synchroniser");

    for (cycle = 0; cycle < CAL_CYCLES; cycle++) begin
      int phase;
      pins      = $urandom(seed);
      seed++;
      range     = pins[0];
      code_load = pins[1];
      code_in   = pins[7:2];
      #1;
      if (!cal || cal_done || !hi || rnd) shape_ok = 1'b0;
      if (cycle < 256) begin
        if (!reset || !sample || strobe || code != 6'd32) shape_ok = 1'b0;
      end else begin
        phase = (cycle - 256) % 22;
        ramp  = (cycle - 256) / 22;
        if (phase == 0) begin
          ramp_ok = 1'b1;
          skip_ok = (ramp >= 6);
        end
        if (phase < 4 && (!reset || !sample || strobe)) ramp_ok = 1'b0;
        if (phase >= 4 && phase < 20 && (reset || sample || strobe)) ramp_ok = 1'b0;
        if (phase == 20 && !strobe) ramp_ok = 1'b0;
        if (phase == 21 && strobe) ramp_ok = 1'b0;
        if (phase >= 20 && (reset || sample)) ramp_ok = 1'b0;
        if (!reset || !sample || strobe) skip_ok = 1'b0;
        if (strobe) ramp_strobes++;
        if (phase == 21 && !ramp_ok && !skip_ok) shape_ok = 1'b0;
      end
      cycles(1);
    end
    check(shape_ok, "phase outputs follow the 432-cycle sequence");
    check(ramp_strobes >= 6 && ramp_strobes <= 8, "one strobe cycle per ramp that runs");

    range = 1'b0; code_load = 1'b0; #1;
    check(cal_done && !cal && !reset && !sample && !strobe && rnd, "done state");
    check(outputs_known(), "outputs known after calibration");
    result = code;
    error  = cal_error;
  endtask

  // Pins apply at once after calibration and the clock is gated
  task automatic check_after(input int result, input string where);
    int edges;
    range = 1'b1; #1;
    check(hi, {where, ": range 1 applies after calibration"});
    range = 1'b0; #1;
    check(!hi, {where, ": range 0 applies after calibration"});
    code_load = 1'b1; code_in = 6'd3; #1;
    check(code == 6'd3, {where, ": code_in applies after calibration"});
    code_load = 1'b0; #1;
    check(code == result, {where, ": calibrated code returns"});
    edges = 0;
    fork
      begin : count_edges
        forever @(posedge dut.gated_clk) edges++;
      end
      cycles(50);
    join_any
    disable count_edges;
    check(edges == 0, {where, ": clock gated off after calibration"});
  endtask

  task automatic run_case(input plant_t kind, input real true_threshold,
                          input int dead, input bit expect_error,
                          input string name);
    int result;
    bit error;
    plant      = kind;
    threshold  = true_threshold;
    true_code  = $rtoi(true_threshold);
    dead_ramps = dead;
    rst_n = 1'b0;
    cycles(3);
    check_in_reset({name, " before"});
    calibrate(result, error);
    check(error == expect_error,
          $sformatf("%s: cal_error %0d, expected %0d (code %0d)", name, error, expect_error, result));
    if (kind == IDEAL)
      check(result == (true_code == 0 ? 0 : true_code - 1),
            $sformatf("%s: code %0d, expected %0d", name, result, true_code - 1));
    if (kind == NOISY)
      check(result >= $rtoi(true_threshold - 1.5) && result <= $rtoi(true_threshold + 0.5),
            $sformatf("%s: code %0d near %0.2f", name, result, true_threshold));
    check_after(result, name);
  endtask

  // ==========================================================================
  // Reset in every step
  // ==========================================================================
  task automatic reset_at(input int cycle, input string name);
    int result;
    bit error;
    plant = IDEAL;
    true_code = 40;
    rst_n = 1'b0;
    cycles(2);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(cycle);
    #3;
    rst_n = 1'b0;
    #1;
    check_in_reset({name, " reset"});
    cycles(2);
    calibrate(result, error);
    check(!error && result == 39,
          $sformatf("%s: recalibrated code %0d error %0d", name, result, error));
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  initial begin
    int result;
    bit error;

    #1;
    check(outputs_known(), "outputs known while rst_n is low from time zero");

    run_case(IDEAL, 28, 0, 1'b0, "ideal 28");
    run_case(IDEAL, 2,  0, 1'b0, "ideal 2");
    run_case(IDEAL, 63, 0, 1'b0, "ideal 63, upper check skipped");
    run_case(IDEAL, 1,  0, 1'b1, "ideal 1, search ends at 0");
    run_case(IDEAL, 0,  0, 1'b1, "ideal 0, search ends at 0");
    run_case(IDEAL, 64, 0, 1'b1, "ideal 64, search ends at 63");

    for (int trial = 0; trial < 8; trial++)
      run_case(NOISY, 20.0 + 3.37 * trial, 0, 1'b0, $sformatf("noisy %0d", trial));

    run_case(DEAD_THEN_LIVE, 28, 2, 1'b1, "dead for two ramps");
    run_case(DEAD_THEN_LIVE, 40, 1, 1'b1, "dead for one ramp");

    reset_at(1,   "sync");
    reset_at(100, "settle");
    reset_at(SYNC_CYCLES + 256 + 2,       "ramp reset phase");
    reset_at(SYNC_CYCLES + 256 + 22 + 10, "integrate");
    reset_at(SYNC_CYCLES + 256 + 44 + 20, "strobe");
    reset_at(SYNC_CYCLES + 256 + 44 + 21, "decide");
    reset_at(SYNC_CYCLES + 256 + 6 * 22 + 5,  "low check");
    reset_at(SYNC_CYCLES + 256 + 7 * 22 + 20, "high check");
    reset_at(SYNC_CYCLES + 432 + 5, "done");

    // short rst_n pulse between clock edges
    plant = IDEAL;
    true_code = 28;
    rst_n = 1'b0;
    cycles(1);
    calibrate(result, error);
    #5 rst_n = 1'b0;
    #3 rst_n = 1'b1;
    #1;
    check(!cal_done && !cal_error && hi && code == 6'd32, "short pulse restarts calibration");
    cycles(SYNC_CYCLES + CAL_CYCLES + 2);
    check(cal_done && !cal_error && code == 6'd27, "calibration after a short pulse");

    // $finish(1) still exits 0 under vvp, so a failure ends in $fatal.
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "cal_logic_tb: %0d checks failed", failed);
    $finish;
  end

endmodule
