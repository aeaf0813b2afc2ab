# ----------------------------------------------------------------------------
# cal_logic.sdc   timing constraints of the calibration logic
# ----------------------------------------------------------------------------
set clk_period 20.0

# bench clock, 50 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# analog side
# dec is given 5 ns after the clock edge that launched the strobe, and the
# pins from the microcontroller the same budget.
set_input_delay  5.0 -clock clk [all_inputs -no_clocks]
set_input_transition 0.3 [all_inputs -no_clocks]

# The analog buffers of the switches and trim units sample nothing, so their
# outputs only need to settle well inside the cycle.
set_output_delay 5.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# rst_n is asynchronous. After it rises, the release synchroniser holds the
# sequencer in its first step for two cycles, so no other register sees the
# release edge; the synchroniser's first stage may go metastable.
set_false_path -from [get_ports rst_n]

# 5% derate at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
