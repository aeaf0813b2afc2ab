// ----------------------------------------------------------------------------
// logic_bench.sv   calibration logic against the biquad model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

  // ==========================================================================
  // Model of the IP
  // ==========================================================================
  localparam real PERIOD      = 20.0;
  localparam int  CAL_CYCLES  = 440;
  localparam real SIGMA       = 1.2e-3;

  real        inp = 0.4, inn = 0.4, outp, outn;
  real        vref = 0.8, iref = 10e-6;
  logic       clk = 1'b0, rst_n = 1'b1, range = 1'b1, code_load = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] code;
  logic       cal_done, cal_error;

  betony_rnm #(.STEP(1e-9)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // ==========================================================================
  // Unknown outputs, from the first fall of rst_n
  // ==========================================================================
  int  unknown_outputs = 0;
  bit  armed = 1'b0;

  always @(negedge rst_n) armed = 1'b1;

  always #2.5
    if (armed && (^{code, cal_done, cal_error, dut.hi, dut.rnd, dut.cal, dut.reset, dut.sample,
                    dut.strobe}) === 1'bx) begin
      if (unknown_outputs < 5)
        $display("UNKNOWN at %0t: code %b done %b error %b hi %b rnd %b cal %b reset %b sample %b strobe %b",
                 $time, code, cal_done, cal_error, dut.hi, dut.rnd, dut.cal, dut.reset, dut.sample,
                 dut.strobe);
      unknown_outputs++;
    end

  // ==========================================================================
  // Checks
  // ==========================================================================
  int failures = 0;
  bit verbose;
  int checks   = 0;
  string label;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (code %0d done %b error %b hi %b rnd %b cal %b)", label, what, code,
               cal_done, cal_error, dut.hi, dut.rnd, dut.cal);
    end
  endtask

  // ==========================================================================
  // Threshold of the plant
  // ==========================================================================
  // One ramp at a continuous code with the logic's timing: reset for four
  // cycles, integrate for sixteen, strobe. The logic is held in reset and its
  // outputs are forced.
  task automatic ramp_passes(input real at_code, output bit passes);
    dut.analog.trim_real = at_code;
    dut.analog.trim_continuous = 1'b1;
    force dut.hi = 1'b1;
    force dut.rnd = 1'b0;
    force dut.cal = 1'b1;
    force dut.reset = 1'b1;
    force dut.strobe = 1'b0;
    dut.analog.retune();
    repeat (10) @(posedge clk);
    force dut.reset = 1'b0;
    repeat (16) @(posedge clk);
    force dut.strobe = 1'b1;
    @(posedge clk);
    passes = dut.dec;
    force dut.strobe = 1'b0;
  endtask

  // the continuous code at which the ramp just reaches the threshold
  task automatic threshold_code(input real offset, output real found);
    real low, high, middle;
    bit passes;
    dut.analog.offset = offset;
    low  = -12.0;
    high = 76.0;
    for (int step = 0; step < 13; step++) begin
      middle = (low + high) / 2.0;
      ramp_passes(middle, passes);
      if (passes)
        low = middle;
      else
        high = middle;
    end
    found = (low + high) / 2.0;
    release dut.hi;
    release dut.rnd;
    release dut.cal;
    release dut.reset;
    release dut.strobe;
    dut.analog.trim_continuous = 1'b0;
  endtask

  // ==========================================================================
  // One calibration and its judgement
  // ==========================================================================
  real plant_code;
  real plant_code_offset;
  real reach;

  // Offsets move the threshold by their share of it, times the capacitance
  // in units of the LSB.
  task automatic set_plant(input real scale, input real offset);
    real capacitance;
    rst_n = 1'b0;
    dut.analog.rc_scale = scale;
    threshold_code(0.0, plant_code);
    threshold_code(offset, plant_code_offset);
    dut.analog.offset = offset;
    dut.analog.retune();
    capacitance = dut.analog.C_FIXED + dut.analog.C_UNIT * plant_code;
    reach = (offset < 0 ? -offset : offset) / (dut.analog.THRESHOLD_RATIO * vref) *
            capacitance / dut.analog.C_UNIT;
  endtask

  task automatic release_reset();
    @(negedge clk);
    #3 rst_n = 1'b1;
  endtask

  task automatic wait_done(output bit done);
    done = 1'b0;
    for (int cycle = 0; cycle < CAL_CYCLES + 20 && !done; cycle++) begin
      @(posedge clk);
      #1 done = cal_done;
    end
  endtask

  // A code within one step of the plant's own, with cal_error clear, for
  // ideal codes 1 to 62 less the offset's reach; cal_error set beyond the
  // bank by more than that reach; neither judged in between.
  task automatic judge_result();
    int ideal;
    ideal = $floor(plant_code_offset);
    if (verbose)
      $display("%s: plant %.2f (%.2f with offset, reach %.2f) code %0d error %b", label, plant_code,
               plant_code_offset, reach, code, cal_error);
    if (plant_code >= 1.0 + reach && plant_code < 63.0 - reach) begin
      check(code >= ideal - 1 && code <= ideal + 1,
            $sformatf("code %0d against ideal %0d", code, ideal));
      check(!cal_error, "cal_error set inside the bank");
    end else if (plant_code < 1.0 - reach || plant_code >= 63.0 + reach)
      check(cal_error, "cal_error clear outside the bank");
  endtask

  task automatic calibrate_and_judge();
    bit done;
    release_reset();
    wait_done(done);
    check(done, "calibration did not finish");
    if (done)
      judge_result();
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  // RC across the bank and beyond both ends, at three comparator offsets
  task automatic rc_sweep(input int points);
    real scale;
    real offsets [3] = '{-3.0 * SIGMA, 0.0, 3.0 * SIGMA};
    for (int point = 0; point < points; point++) begin
      scale = 0.74 * (1.46 / 0.74) ** (real'(point) / (points - 1));
      foreach (offsets[index]) begin
        label = $sformatf("rc %.4f offset %.1f mV", scale, offsets[index] * 1e3);
        set_plant(scale, offsets[index]);
        calibrate_and_judge();
      end
    end
  endtask

  // Reset state, with the pins acting at once
  task automatic check_reset_state(input string where);
    #1;
    check(!dut.cal && !dut.reset && !dut.strobe && !cal_done && !cal_error, {where, ": reset state"});
    check(dut.rnd, {where, ": rounding unit in"});
    check(dut.hi == range, {where, ": range applies"});
    check(code == (code_load ? code_in : 6'd32), {where, ": code in reset"});
  endtask

  // rst_n pulled low at a given cycle of a calibration, then a full one
  task automatic reset_at(input int cycle);
    label = $sformatf("reset at cycle %0d", cycle);
    release_reset();
    repeat (cycle) @(posedge clk);
    #7 rst_n = 1'b0;
    check_reset_state("during reset");
    #11;
    calibrate_and_judge();
  endtask

  // range and code_load moved while calibrating
  task automatic pins_during(input int cycle);
    bit done;
    int result;
    logic [5:0] held;
    label = $sformatf("pins at cycle %0d", cycle);
    rst_n = 1'b0;
    range = 1'b0;
    code_load = 1'b1;
    code_in = 6'd45;
    check_reset_state("before");
    release_reset();
    repeat (cycle) @(posedge clk);
    #5;
    check(dut.hi && !dut.rnd, "high range forced while calibrating");
    held = code;
    range = !range;
    code_load = !code_load;
    code_in = 6'd18;
    #3;
    check(dut.hi && !dut.rnd, "high range forced after a pin change");
    check(code == held, "code_in and code_load held off while calibrating");
    code_in = 6'd45;
    wait_done(done);
    check(done, "calibration did not finish");
    if (done)
      judge_result();
    result = code;
    #3;
    code_load = 1'b1;
    #1 check(code == 6'd45, "code_in applies after calibration");
    range = 1'b0;
    #1 check(!dut.hi, "range 0 applies after calibration");
    range = 1'b1;
    #1 check(dut.hi, "range 1 applies after calibration");
    code_load = 1'b0;
    #1 check(code == result, "calibrated code back after code_load");
  endtask

  // OTAs without bias from the start, or for a number of ramps
  task automatic late_bias(input int ramps);
    bit done;
    label = $sformatf("bias %0d ramps late", ramps);
    iref = 0.0;
    release_reset();
    repeat (3 + 256 + 22 * ramps) @(posedge clk);
    iref = 10e-6;
    wait_done(done);
    check(done, "calibration did not finish");
    if (ramps >= 8)
      check(cal_error, "dead plant without cal_error");
    else if (done && !cal_error)
      judge_result();
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  int rc_points;

  // a reset in every step: synchroniser, settle, each phase of each ramp, done
  int reset_cycles [$] = '{1, 2, 3, 100, 258, 259, 261, 265, 279, 280, 281, 283, 303, 325,
                         347, 369, 391, 413, 414, 418, 433, 434, 435, 436, 445};
  int pin_cycles [$] = '{1, 150, 260, 300, 420, 434};

  initial begin
    if (!$value$plusargs("rc_points=%d", rc_points))
      rc_points = 30;
    verbose = $test$plusargs("verbose");
    #13 rst_n = 1'b0;
    label = "power-up";
    check_reset_state("after the first reset");

    rc_sweep(rc_points);

    set_plant(1.0, 0.0);
    foreach (reset_cycles[index])
      reset_at(reset_cycles[index]);

    foreach (pin_cycles[index]) begin
      set_plant(1.0, 0.0);
      pins_during(pin_cycles[index]);
      range = 1'b1;
      code_load = 1'b0;
    end

    set_plant(1.0, 0.0);
    for (int ramps = 0; ramps <= 8; ramps += 2) begin
      rst_n = 1'b0;
      #100;
      late_bias(ramps);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
