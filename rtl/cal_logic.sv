// ----------------------------------------------------------------------------
// cal_logic.sv   start-up RC calibration sequencer
// ----------------------------------------------------------------------------
module cal_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       range,
  input  logic       code_load,
  input  logic       dec,
  input  logic [5:0] code_in,
  output logic [5:0] code,
  output logic       rnd,
  output logic       cal,
  output logic       reset,
  output logic       sample,
  output logic       strobe,
  output logic       hi,
  output logic       cal_done,
  output logic       cal_error
);

  // Every output is also gated by rst_n itself, so the reset state holds
  // before the first clock edge and without any rst_n edge.
  logic cal_q;
  logic reset_q;
  logic sample_q;
  logic strobe_q;
  logic done_q;
  logic error_q;

  // ==========================================================================
  // Timing
  // ==========================================================================
  localparam int SETTLE_CYCLES    = 256;
  localparam int RESET_CYCLES     = 4;
  localparam int INTEGRATE_CYCLES = 16;
  localparam int RAMP_CYCLES      = 22;
  localparam int SEARCH_RAMPS     = 6;
  localparam int RAMPS            = 8;

  localparam logic [5:0] CODE_MIDDLE = 6'd32;

  typedef enum logic [1:0] {
    SYNC,
    SETTLE,
    RAMP,
    DONE
  } step_t;

  // ==========================================================================
  // Clock gate
  // ==========================================================================
  // The stop latch is cleared while rst_n is low, so the gated clock runs
  // after every reset even if clk was stopped high. Synthesis takes the kit's
  // latch and AND gate, since Yosys would rebuild a latch with reset from a
  // plain latch and a gate in its enable.
  logic enable;
  logic gated_clk;

`ifdef BETONY_CELLS
  sg13g2_dllr_1 stop_latch (
    .D       (done_q),
    .GATE_N  (clk),
    .RESET_B (rst_n),
    .Q       (),
    .Q_N     (enable)
  );

  sg13g2_and2_1 clock_and (
    .A (clk),
    .B (enable),
    .X (gated_clk)
  );
`else
  logic stop;

  always_latch begin
    if (!rst_n)
      stop = 1'b0;
    else if (!clk)
      stop = done_q;
  end

  assign enable    = !stop;
  assign gated_clk = clk & enable;
`endif

  // ==========================================================================
  // Reset release synchroniser
  // ==========================================================================
  logic [1:0] release_sync;
  logic       released;

  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign released = release_sync[1];

  // ==========================================================================
  // Sequencer
  // ==========================================================================
  step_t      step;
  logic [7:0] settle_count;
  logic [4:0] phase;
  logic [2:0] ramp;
  logic [5:0] kept;
  logic [5:0] trial;
  logic [5:0] result;
  logic       check_failed;

  logic       last_phase;
  logic       check_low_ramp;
  logic       check_high_ramp;
  logic       ramp_skipped;
  logic [5:0] next_trial;
  logic [5:0] search_result;

  assign last_phase      = (phase == RAMP_CYCLES - 1);
  assign check_low_ramp  = (ramp == SEARCH_RAMPS);
  assign check_high_ramp = (ramp == SEARCH_RAMPS + 1);

  // Check codes outside 0 to 63 are not ramped and count as passed.
  assign ramp_skipped = (check_low_ramp  && kept == 6'd0) ||
                        (check_high_ramp && kept >= 6'd62);

  // kept with the decision of the ramp now ending
  always_comb begin
    search_result = kept;
    if (ramp < SEARCH_RAMPS && dec)
      search_result = trial;
  end

  always_comb begin
    next_trial = search_result;
    if (ramp < SEARCH_RAMPS - 1)
      next_trial = search_result | (6'd1 << (SEARCH_RAMPS - 2 - ramp));
    else if (ramp == SEARCH_RAMPS - 1)
      next_trial = search_result - 6'd1;
    else if (check_low_ramp)
      next_trial = kept + 6'd2;
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= SYNC;
      settle_count <= '0;
      phase        <= '0;
      ramp         <= '0;
      kept         <= '0;
      trial        <= CODE_MIDDLE;
      result       <= CODE_MIDDLE;
      check_failed <= 1'b0;
      done_q       <= 1'b0;
      error_q      <= 1'b0;
    end else begin
      case (step)
        SYNC:
          if (released)
            step <= SETTLE;

        SETTLE: begin
          settle_count <= settle_count + 8'd1;
          if (settle_count == SETTLE_CYCLES - 1) begin
            step  <= RAMP;
            trial <= CODE_MIDDLE;
          end
        end

        RAMP: begin
          phase <= phase + 5'd1;
          if (last_phase) begin
            phase <= '0;
            ramp  <= ramp + 3'd1;
            trial <= next_trial;

            if (ramp < SEARCH_RAMPS)
              kept <= search_result;

            if (!ramp_skipped && check_low_ramp && !dec)
              check_failed <= 1'b1;
            if (!ramp_skipped && check_high_ramp && dec)
              check_failed <= 1'b1;

            if (ramp == RAMPS - 1) begin
              step      <= DONE;
              result    <= kept;
              done_q    <= 1'b1;
              error_q   <= check_failed || (!ramp_skipped && dec) ||
                           kept == 6'd0 || kept == 6'd63;
            end
          end
        end

        default: ;
      endcase
    end
  end

  // ==========================================================================
  // Phase outputs
  // ==========================================================================
  // Registered one cycle ahead of use so that no decode glitch reaches the
  // analog switches.
  logic next_cal;
  logic next_reset;
  logic next_sample;
  logic next_strobe;
  logic [4:0] next_phase;
  logic       next_in_ramp;
  logic       next_skipped;

  always_comb begin
    next_in_ramp = 1'b0;
    next_phase   = '0;
    next_skipped = 1'b0;
    next_cal     = 1'b0;
    case (step)
      SYNC:
        next_cal = released;
      SETTLE: begin
        next_cal     = 1'b1;
        next_in_ramp = (settle_count == SETTLE_CYCLES - 1);
      end
      RAMP: begin
        next_cal     = !(last_phase && ramp == RAMPS - 1);
        next_in_ramp = next_cal;
        next_phase   = last_phase ? 5'd0 : phase + 5'd1;
        if (last_phase)
          next_skipped = (check_low_ramp && kept >= 6'd62) ||
                         (ramp == SEARCH_RAMPS - 1 && search_result == 6'd0);
        else
          next_skipped = ramp_skipped;
      end
      default: ;
    endcase

    next_reset  = next_cal && (!next_in_ramp || next_phase < RESET_CYCLES || next_skipped);
    next_sample = next_reset;
    next_strobe = next_in_ramp && !next_skipped &&
                  next_phase == RESET_CYCLES + INTEGRATE_CYCLES;
  end

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_q    <= 1'b0;
      reset_q  <= 1'b0;
      sample_q <= 1'b0;
      strobe_q <= 1'b0;
    end else begin
      cal_q    <= next_cal;
      reset_q  <= next_reset;
      sample_q <= next_sample;
      strobe_q <= next_strobe;
    end
  end

  assign cal       = cal_q    & rst_n;
  assign reset     = reset_q  & rst_n;
  assign sample    = sample_q & rst_n;
  assign strobe    = strobe_q & rst_n;
  assign cal_done  = done_q   & rst_n;
  assign cal_error = error_q  & rst_n;

  // ==========================================================================
  // Code and range in use
  // ==========================================================================
  logic calibrating;

  assign calibrating = rst_n && !done_q;
  assign rnd         = !calibrating;
  assign hi          = calibrating ? 1'b1 : range;

  always_comb begin
    if (calibrating)
      code = (step != RAMP) ? CODE_MIDDLE : ramp_skipped ? kept : trial;
    else if (code_load)
      code = code_in;
    else if (!rst_n)
      code = CODE_MIDDLE;
    else
      code = result;
  end

endmodule
