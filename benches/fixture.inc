* ----------------------------------------------------------------------------
* fixture.inc   supplies, references, clock and loads around betony
* ----------------------------------------------------------------------------
.include ../cells/betony.sp
.include sources.inc
.include pins.inc

xdut     inp inn outp outn vref iref clk rst_n range ci0 ci1 ci2 ci3 ci4 ci5
+        code_load c0 c1 c2 c3 c4 c5 cal_done cal_error vdd 0     betony
