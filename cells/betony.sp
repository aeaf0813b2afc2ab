* ----------------------------------------------------------------------------
* betony.sp   betony-biquad top level
* ----------------------------------------------------------------------------
.include biquad.sp

* The logic cell comes from the testbench: logic.sp co-simulates cal_logic in
* Icarus, and a small-signal run holds its outputs in their reset state.

.subckt betony inp inn outp outn vref iref clk rst_n range ci0 ci1 ci2 ci3 ci4
+ ci5 code_load c0 c1 c2 c3 c4 c5 cal_done cal_error vdd vss
xbiquad  inp inn outp outn vref iref hi c0 c1 c2 c3 c4 c5 rnd cal reset sample
+        strobe dec vdd vss                                       biquad
xlogic   clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5 c0 c1 c2 c3 c4
+        c5 rnd cal reset sample strobe hi cal_done cal_error vdd vss logic
.ends betony
