* ----------------------------------------------------------------------------
* betony4.sp   fourth-order betony top level
* ----------------------------------------------------------------------------
.include biquad4.sp

* The logic cell comes from the testbench: logic.sp co-simulates cal_logic in
* Icarus, and a small-signal run holds its outputs in their reset state. The
* Q pins go straight to the Q resistors.

.subckt betony4 inp inn outp outn vref iref clk rst_n range ci0 ci1 ci2 ci3
+ ci4 ci5 code_load qa0 qa1 qb0 qb1 c0 c1 c2 c3 c4 c5 cal_done cal_error vdd
+ vss
xbiquad  inp inn outp outn vref iref hi qa0 qa1 qb0 qb1 c0 c1 c2 c3 c4 c5 rnd
+        cal reset sample strobe dec vdd vss                      biquad4
xlogic   clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5 c0 c1 c2 c3 c4
+        c5 rnd cal reset sample strobe hi cal_done cal_error vdd vss logic
.ends betony4
