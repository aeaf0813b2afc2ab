// ----------------------------------------------------------------------------
// biquad_rnm.sv   real-number model of the calibrated Tow-Thomas biquad
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module biquad_rnm #(
  // Defaults of the OTAs are the model bench's figures at tt on the
  // extracted core (sign-off run of c9b274d), and those of R and R1 its
  // block figures at tt for R1 set for the dominant pole pair.
  // OTAs in place, high range then low range
  parameter real A0_1_HIGH   = 1695.0,
  parameter real FT_1_HIGH   = 137.2e6,
  parameter real FP2_1_HIGH  = 99.0e6,
  parameter real CIN_1_HIGH  = 629e-15,
  parameter real A0_2_HIGH   = 2065.0,
  parameter real FT_2_HIGH   = 139.2e6,
  parameter real FP2_2_HIGH  = 65.4e6,
  parameter real CIN_2_HIGH  = 630e-15,
  parameter real A0_1_LOW    = 894.0,
  parameter real FT_1_LOW    = 44.9e6,
  parameter real FP2_1_LOW   = 21.3e6,
  parameter real CIN_1_LOW   = 536e-15,
  parameter real A0_2_LOW    = 960.0,
  parameter real FT_2_LOW    = 44.6e6,
  parameter real FP2_2_LOW   = 15.2e6,
  parameter real CIN_2_LOW   = 533e-15,

  // network: R = R2 = R3 = R4, and R1, per side
  parameter real R_HIGH      = 15160.0,
  parameter real R1_HIGH     = 10554.0,
  parameter real R_LOW       = 154311.0,
  parameter real R1_LOW      = 108503.0,

  // capacitor bank, per side: the design values of capbank.sp (the model
  // bench measures C_FIXED on the block and passes its own)
  parameter real C_FIXED     = 7.980e-12,
  parameter real C_UNIT      = 84.0e-15,
  parameter real C_ROUND     = 42.0e-15,

  // Calibration front end. The tap differences over vref are a nodal
  // solution of the ladder loaded by R2 (15.16 kOhm). The comparator's
  // lag moves its trip by about 3.3 mV at the ramp's 1.25 mV/ns.
  parameter real DRIVE_RATIO     = 0.25199,
  parameter real THRESHOLD_RATIO = 0.50098,
  parameter real R_RESET         = 400.0,
  parameter real OFFSET          = 0.0,
  parameter real LAG             = 2.6e-9,
  parameter real OTA2_OFFSET     = 0.0,
  parameter real DECIDE          = 2.0e-9,

  // time step of the bilinear rule
  parameter real STEP        = 0.5e-9
) (
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  real        vref,
  input  real        iref,
  input  logic       hi,
  input  logic [5:0] trim,
  input  logic       rnd,
  input  logic       cal,
  input  logic       reset,
  input  logic       sample,
  input  logic       strobe,
  output logic       dec
);

  // State of one side of the differential circuit: summing node, first-stage
  // state and output of OTA1, then the same of OTA2. Outputs are at vcm plus
  // and minus the side's voltage.
  localparam int N = 6;
  localparam int X1 = 0, W1 = 1, Y1 = 2, X2 = 3, W2 = 4, Y2 = 5;

  real pi = 3.14159265358979;

  // Process and bench settings, written by benches between calibrations
  // (then call retune). trim_continuous replaces the trim bits by the
  // continuous code trim_real.
  real rc_scale  = 1.0;
  real offset    = OFFSET;
  real trim_real = 0.0;
  bit  trim_continuous = 1'b0;

  real m [N][N];
  real g [N][N];
  real d [N][N];
  real state   [N];
  real next    [N];
  real forward [N][N];
  real source  [N][N];
  real drive_old [N];

  real seen;

  // ==========================================================================
  // Element values at the present range and code
  // ==========================================================================
  function automatic real capacitance();
    real value;
    value = C_FIXED + C_ROUND * rnd;
    if (trim_continuous)
      value += C_UNIT * trim_real;
    else
      for (int bit_index = 0; bit_index < 6; bit_index++)
        value += C_UNIT * (1 << bit_index) * trim[bit_index];
    return value * rc_scale;
  endfunction

  // ==========================================================================
  // Node equations, M dv/dt = -G v + D e
  // ==========================================================================
  // e[0] is the input of the side, e[1] the drive of R2 during calibration,
  // e[2] the input offset of OTA2. Each OTA is y = -A0 / ((1 + s/p1)(1 + s/p2)) x
  // with A0 p1 = 2 pi ft: dw/dt = -p1 w - 2 pi ft x, dy/dt = p2 (w - y).
  task automatic equations();
    real r, r1, c, a0_1, ft_1, fp2_1, cin_1, a0_2, ft_2, fp2_2, cin_2;

    r  = (hi ? R_HIGH  : R_LOW);
    r1 = (hi ? R1_HIGH : R1_LOW);
    c  = capacitance();
    if (hi) begin
      a0_1 = A0_1_HIGH;  ft_1 = FT_1_HIGH;  fp2_1 = FP2_1_HIGH;  cin_1 = CIN_1_HIGH;
      a0_2 = A0_2_HIGH;  ft_2 = FT_2_HIGH;  fp2_2 = FP2_2_HIGH;  cin_2 = CIN_2_HIGH;
    end else begin
      a0_1 = A0_1_LOW;   ft_1 = FT_1_LOW;   fp2_1 = FP2_1_LOW;   cin_1 = CIN_1_LOW;
      a0_2 = A0_2_LOW;   ft_2 = FT_2_LOW;   fp2_2 = FP2_2_LOW;   cin_2 = CIN_2_LOW;
    end

    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        m[i][j] = 0.0;
        g[i][j] = 0.0;
        d[i][j] = 0.0;
      end

    // lossy integrator: R4 from the input, R3 crossed from OTA2, R1 and C1
    m[X1][X1] = c + cin_1;
    m[X1][Y1] = -c;
    g[X1][X1] = 1.0 / r + 1.0 / r + 1.0 / r1;
    g[X1][Y1] = -1.0 / r1;
    g[X1][Y2] = 1.0 / r;
    d[X1][0]  = 1.0 / r;

    // lossless integrator: R2 from OTA1 or from the taps, C2, reset switch
    m[X2][X2] = c + cin_2;
    m[X2][Y2] = -c;
    g[X2][X2] = 1.0 / r;
    if (cal)
      d[X2][1] = 1.0 / r;
    else
      g[X2][Y1] = -1.0 / r;
    if (reset) begin
      g[X2][X2] += 1.0 / R_RESET;
      g[X2][Y2] -= 1.0 / R_RESET;
    end

    // OTAs, a bias current well under its 10 uA leaves them dead
    for (int ota = 0; ota < 2; ota++) begin
      int x, w, y;
      real a0, ft, fp2, alive;
      x = ota ? X2 : X1;
      w = ota ? W2 : W1;
      y = ota ? Y2 : Y1;
      a0  = ota ? a0_2  : a0_1;
      ft  = ota ? ft_2  : ft_1;
      fp2 = ota ? fp2_2 : fp2_1;
      alive = (iref > 5e-6) ? 1.0 : 0.0;
      m[w][w] = 1.0;
      g[w][w] = 2.0 * pi * ft / a0;
      g[w][x] = 2.0 * pi * ft * alive;
      m[y][y] = 1.0;
      g[y][y] = 2.0 * pi * fp2;
      g[y][w] = -2.0 * pi * fp2;
    end
    d[W2][2] = -g[W2][X2];
  endtask

  // ==========================================================================
  // Bilinear rule, v' = (2M/h + G)^-1 ((2M/h - G) v + D (e' + e))
  // ==========================================================================
  task automatic discretise();
    real left [N][N], right [N][N];
    real inverse [N][N];
    real pivot, factor, swap;
    int best;

    equations();
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        left[i][j]    = 2.0 * m[i][j] / STEP + g[i][j];
        right[i][j]   = 2.0 * m[i][j] / STEP - g[i][j];
        inverse[i][j] = (i == j) ? 1.0 : 0.0;
      end

    // Gauss-Jordan with partial pivoting
    for (int col = 0; col < N; col++) begin
      best = col;
      for (int row = col + 1; row < N; row++)
        if ((left[row][col] < 0 ? -left[row][col] : left[row][col]) >
            (left[best][col] < 0 ? -left[best][col] : left[best][col]))
          best = row;
      for (int j = 0; j < N; j++) begin
        swap = left[col][j];     left[col][j]    = left[best][j];    left[best][j]    = swap;
        swap = inverse[col][j];  inverse[col][j] = inverse[best][j]; inverse[best][j] = swap;
      end
      pivot = left[col][col];
      for (int j = 0; j < N; j++) begin
        left[col][j]    /= pivot;
        inverse[col][j] /= pivot;
      end
      for (int row = 0; row < N; row++)
        if (row != col) begin
          factor = left[row][col];
          for (int j = 0; j < N; j++) begin
            left[row][j]    -= factor * left[col][j];
            inverse[row][j] -= factor * inverse[col][j];
          end
        end
    end

    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        forward[i][j] = 0.0;
        source[i][j]  = 0.0;
        for (int k = 0; k < N; k++) begin
          forward[i][j] += inverse[i][k] * right[k][j];
          source[i][j]  += inverse[i][k] * d[k][j];
        end
      end
  endtask

  // ==========================================================================
  // Time steps
  // ==========================================================================
  function automatic real vcm();
    return vref / 2.0;
  endfunction

  initial begin
    for (int i = 0; i < N; i++) begin
      state[i] = 0.0;
      drive_old[i] = 0.0;
    end
    seen = 0.0;
    dec  = 1'b0;
    discretise();
  end

  always @(hi, trim, rnd, cal, reset, iref > 5e-6)
    discretise();

  // call after writing rc_scale or offset from a bench
  task retune();
    discretise();
  endtask

  // Steps fall half a step away from the logic's edges, so that no step and
  // no edge share a time.
  initial begin
    #(STEP * 0.5e9);
    forever begin
      advance();
      #(STEP * 1e9);
    end
  end

  task automatic advance();
    real excitation [N];
    real total [N];

    // input, tap drive (ramps the outputs up) and OTA2 offset of the side
    excitation[0] = (inp - inn) / 2.0;
    excitation[1] = -DRIVE_RATIO * vref / 2.0;
    excitation[2] = OTA2_OFFSET / 2.0;
    for (int i = 3; i < N; i++)
      excitation[i] = 0.0;

    for (int i = 0; i < N; i++) begin
      total[i] = excitation[i] + drive_old[i];
      drive_old[i] = excitation[i];
    end
    for (int i = 0; i < N; i++)
      next[i] = forward[i][0] * state[0] + forward[i][1] * state[1] + forward[i][2] * state[2]
              + forward[i][3] * state[3] + forward[i][4] * state[4] + forward[i][5] * state[5]
              + source[i][0] * total[0] + source[i][1] * total[1] + source[i][2] * total[2];
    for (int i = 0; i < N; i++)
      state[i] = next[i];

    outp = vcm() + state[Y2];
    outn = vcm() - state[Y2];

    // comparator input, a first-order lag
    seen += (2.0 * state[Y2] - seen) * STEP / (LAG + STEP);
  endtask

  // ==========================================================================
  // Comparator
  // ==========================================================================
  // dec is 1 when the ramp passed the threshold, so the trial capacitance is
  // too small. It is decided at the rising strobe and held until the next.
  always @(posedge strobe)
    dec <= #(DECIDE * 1e9) (seen - THRESHOLD_RATIO * vref > offset);

endmodule
