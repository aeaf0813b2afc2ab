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
  localparam real NOISE       = 0.76e-3;
  localparam real NEAR        = 0.02;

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
  // Sample pulse in each ramp
  // ==========================================================================
  // Checked at the cycle after each strobe of the logic: sample high for the
  // four reset cycles, then low through integration, strobe and decision.
  // Forced strobes of the threshold search come with rst_n low and are left out.
  localparam logic [21:0] SAMPLE_PATTERN = 22'b1111_0000000000000000_00;

  logic [21:0] sample_history = '0;
  bit          strobe_before  = 1'b0;

  always @(negedge clk) begin
    sample_history = {sample_history[20:0], dut.sample === 1'b1};
    if (strobe_before)
      check(sample_history == SAMPLE_PATTERN,
            $sformatf("sample pulse %b around the strobe", sample_history));
    strobe_before = rst_n && dut.strobe === 1'b1;
  end

  // ==========================================================================
  // Gated clock edges
  // ==========================================================================
  int gated_edges = 0;

  always @(posedge dut.logic_block.gated_clk)
    gated_edges++;

  // ==========================================================================
  // Comparator noise
  // ==========================================================================
  // While noisy is set, every decision sees the plant's offset plus a fresh
  // normal draw of the comparator's offset sigma (0.76 mV, offset bench at tt,
  // schematic). A draw is made at each falling strobe for the next decision.
  bit  noisy      = 1'b0;
  int  noise_seed = 20231;
  real base_offset;

  task automatic draw_noise();
    dut.analog.offset = base_offset + NOISE * $dist_normal(noise_seed, 0, 1000) / 1000.0;
  endtask

  always @(negedge dut.strobe)
    if (noisy)
      draw_noise();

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

  task automatic set_plant(input real scale, input real offset);
    rst_n = 1'b0;
    dut.analog.rc_scale = scale;
    threshold_code(offset, plant_code);
    base_offset = offset;
    dut.analog.offset = offset;
    dut.analog.retune();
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

  // The search keeps the largest code whose ramp passes, the floor of the
  // plant's threshold code, limited to 0 to 63. A threshold within NEAR of an
  // integer n accepts n - 1 or n, since the bisection resolves 0.011 code.
  // cal_error must be set exactly when the code is 0 or 63, because a
  // noiseless comparator passes the check at k - 1 and fails the one at k + 2.
  task automatic expected_codes(input real threshold, output int low, output int high);
    int nearest;
    nearest = $rtoi($floor(threshold + 0.5));
    if (threshold - nearest < NEAR && nearest - threshold < NEAR) begin
      low  = nearest - 1;
      high = nearest;
    end else begin
      low  = $rtoi($floor(threshold));
      high = low;
    end
    low  = low < 0 ? 0 : low > 63 ? 63 : low;
    high = high < 0 ? 0 : high > 63 ? 63 : high;
  endtask

  task automatic judge_result();
    int low, high;
    expected_codes(plant_code, low, high);
    if (verbose)
      $display("%s: plant %.4f code %0d error %b", label, plant_code, code, cal_error);
    check(code >= low && code <= high,
          $sformatf("code %0d against %0d to %0d (plant %.4f)", code, low, high, plant_code));
    check(cal_error == (code == 6'd0 || code == 6'd63),
          $sformatf("cal_error %b with code %0d", cal_error, code));
  endtask

  // At rest after calibration: gated clock stopped, phase outputs low
  task automatic check_at_rest();
    int edges;
    bit busy;
    busy = 1'b0;
    @(posedge clk);
    edges = gated_edges;
    repeat (8) begin
      @(negedge clk);
      if (dut.cal !== 1'b0 || dut.reset !== 1'b0 || dut.sample !== 1'b0 ||
          dut.strobe !== 1'b0 || cal_done !== 1'b1)
        busy = 1'b1;
    end
    check(gated_edges == edges, $sformatf("%0d gated clock edges after calibration",
                                          gated_edges - edges));
    check(!busy, "cal, reset, sample or strobe active after calibration");
  endtask

  task automatic calibrate_and_judge();
    bit done;
    release_reset();
    wait_done(done);
    check(done, "calibration did not finish");
    if (done) begin
      judge_result();
      check_at_rest();
    end
  endtask

  // Noisy decisions may move the code by one either way and may set
  // cal_error; the share of calibrations that set it is a figure.
  int noisy_calibrations = 0;
  int noisy_errors       = 0;

  task automatic calibrate_noisy(input int repeats);
    bit done;
    int low, high;
    expected_codes(plant_code, low, high);
    for (int index = 0; index < repeats; index++) begin
      rst_n = 1'b0;
      noisy = 1'b1;
      draw_noise();
      release_reset();
      wait_done(done);
      noisy = 1'b0;
      dut.analog.offset = base_offset;
      check(done, "noisy calibration did not finish");
      if (done) begin
        if (verbose)
          $display("%s noisy %0d: plant %.4f code %0d error %b", label, index, plant_code, code,
                   cal_error);
        check(code + 1 >= low && code <= high + 1,
              $sformatf("noisy code %0d against %0d to %0d", code, low, high));
        noisy_calibrations++;
        if (cal_error)
          noisy_errors++;
      end
    end
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  // RC across the bank and beyond both ends, at three comparator offsets.
  // Plants with threshold codes of 2 to 61 are calibrated again with noise.
  // The plants sit at equal steps of threshold code from 74 down to -8, so
  // that the sweep covers the same codes whatever the bank's fixed part.
  task automatic rc_sweep(input int points, input int noisy_repeats);
    real scale, needed;
    real offsets [3] = '{-3.0 * SIGMA, 0.0, 3.0 * SIGMA};
    set_plant(1.0, 0.0);
    needed = dut.analog.C_FIXED + dut.analog.C_UNIT * plant_code;
    for (int point = 0; point < points; point++) begin
      scale = needed / (dut.analog.C_FIXED + dut.analog.C_UNIT
                        * (74.0 - 82.0 * real'(point) / (points - 1)));
      foreach (offsets[index]) begin
        label = $sformatf("rc %.4f offset %.1f mV", scale, offsets[index] * 1e3);
        set_plant(scale, offsets[index]);
        calibrate_and_judge();
        if (plant_code >= 2.0 && plant_code < 62.0)
          calibrate_noisy(noisy_repeats);
      end
    end
  endtask

  // Reset state, with the pins acting at once
  task automatic check_reset_state(input string where);
    #1;
    check(!dut.cal && !dut.reset && !dut.sample && !dut.strobe && !cal_done && !cal_error,
          {where, ": reset state"});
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
    if (done) begin
      judge_result();
      check_at_rest();
    end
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
    if (done)
      check_at_rest();
    if (ramps >= 8)
      check(cal_error, "dead plant without cal_error");
    else if (done && !cal_error)
      judge_result();
  endtask

  // ==========================================================================
  // Sequence
  // ==========================================================================
  int rc_points;
  int noisy_repeats;

  // a reset in every step: synchroniser, settle, each phase of each ramp, done
  int reset_cycles [$] = '{1, 2, 3, 100, 258, 259, 261, 265, 279, 280, 281, 283, 303, 325,
                         347, 369, 391, 413, 414, 418, 433, 434, 435, 436, 445};
  int pin_cycles [$] = '{1, 150, 260, 300, 420, 434};

  initial begin
    if (!$value$plusargs("rc_points=%d", rc_points))
      rc_points = 31;
    if (!$value$plusargs("noisy_repeats=%d", noisy_repeats))
      noisy_repeats = 1;
    verbose = $test$plusargs("verbose");
    #13 rst_n = 1'b0;
    label = "power-up";
    check_reset_state("after the first reset");

    rc_sweep(rc_points, noisy_repeats);

    // one plant at nominal RC for the remaining cases
    set_plant(1.0, 0.0);
    foreach (reset_cycles[index])
      reset_at(reset_cycles[index]);

    foreach (pin_cycles[index]) begin
      pins_during(pin_cycles[index]);
      range = 1'b1;
      code_load = 1'b0;
    end

    for (int ramps = 0; ramps <= 8; ramps += 2) begin
      rst_n = 1'b0;
      #100;
      late_bias(ramps);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("noisy_calibrations = %0d", noisy_calibrations);
    $display("noisy_errors = %0d", noisy_errors);
    $finish;
  end

endmodule
