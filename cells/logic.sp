* ----------------------------------------------------------------------------
* logic.sp   calibration logic co-simulated in Icarus
* ----------------------------------------------------------------------------
.subckt logic clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5
+ c0 c1 c2 c3 c4 c5 rnd cal reset sample strobe hi cal_done cal_error vdd vss

* ============================================================================
* Input bridges
* ============================================================================
a_in [clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5]
+ [d_clk d_rst_n d_range d_code_load d_dec d_ci0 d_ci1 d_ci2 d_ci3 d_ci4 d_ci5]
+ logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* ============================================================================
* Sequencer
* ============================================================================
* d_cosim takes the nodes of each list from the top bit of the vector down.
a_fsm [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_dec d_code_load d_range d_rst_n d_clk]
+ [d_cal_error d_cal_done d_hi d_strobe d_sample d_reset d_cal d_rnd
+  d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ logic_fsm
* The output delay is longer than the co-simulation's 1 ns tick, so each
* output is posted as it comes. With a delay of one tick, an output could
* fall before ngspice's time and d_cosim cut the analog step back to it,
* and those cuts met the bench clock's own breakpoints at the start of
* calibration: the step fell too small at 1.08 V, -40 C.
.model logic_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
+ delay=2n

* ============================================================================
* Output bridges
* ============================================================================
a_out [d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_rnd d_cal d_reset d_sample d_strobe d_hi
+ d_cal_done d_cal_error]
+ [c0 c1 c2 c3 c4 c5 rnd cal reset sample strobe hi cal_done cal_error]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+ t_rise=100p t_fall=100p

.ends logic
