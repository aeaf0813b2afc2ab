// ----------------------------------------------------------------------------
// sine_point.svh   complex gain of the model at one sine frequency
// ----------------------------------------------------------------------------
// Included in a testbench module that owns the reals inp, inn, outp and outn
// of the model. The sine is 50 mV differential peak around 0.4 V. After the
// settling time the output is correlated with sine and cosine over one whole
// period. The model steps half a step after the bench, so at each wake the
// bench reads the output of the step just taken and sets the input of the
// next. The frequency is rounded to a whole number of steps a period.
task automatic sine_point(input real wanted_hz, input real settle_s, input real step_s,
                          output real frequency, output real gain_re, output real gain_im);
  localparam real AMPLITUDE = 0.05;
  localparam real PI        = 3.14159265358979;
  real phase, level;
  int  samples, settle_steps;

  samples      = $rtoi(1.0 / wanted_hz / step_s + 0.5);
  frequency    = 1.0 / (samples * step_s);
  settle_steps = $rtoi(settle_s * frequency + 1.0) * samples;
  gain_re      = 0.0;
  gain_im      = 0.0;

  for (int index = 0; index < settle_steps + samples; index++) begin
    if (index >= settle_steps) begin
      phase    = 2.0 * PI * frequency * (index - 0.5) * step_s;
      gain_re += (outp - outn) * $sin(phase);
      gain_im += (outp - outn) * $cos(phase);
    end
    level = AMPLITUDE * $sin(2.0 * PI * frequency * (index + 0.5) * step_s);
    inp = 0.4 + level;
    inn = 0.4 - level;
    #(step_s * 1e9);
  end
  inp = 0.4;
  inn = 0.4;

  gain_re *= 2.0 / samples / (2.0 * AMPLITUDE);
  gain_im *= 2.0 / samples / (2.0 * AMPLITUDE);
endtask
