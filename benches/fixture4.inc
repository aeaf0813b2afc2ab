* ----------------------------------------------------------------------------
* fixture4.inc   supplies, references, clock and loads around betony4
* ----------------------------------------------------------------------------
.include ../cells/betony4.sp
.include sources.inc
.include pins.inc

* Both cores' reference diodes share the iref pin, 10 uA each
.param iref_dc=20u

* Q codes, Butterworth with the high Q first
.param qa=3 qb=1
vqa0     qa0_s   0    {vdd*(qa - 2*floor(qa/2))}
vqa1     qa1_s   0    {vdd*floor(qa/2)}
vqb0     qb0_s   0    {vdd*(qb - 2*floor(qb/2))}
vqb1     qb1_s   0    {vdd*floor(qb/2)}
rqa0     qa0_s   qa0  1k
rqa1     qa1_s   qa1  1k
rqb0     qb0_s   qb0  1k
rqb1     qb1_s   qb1  1k

xdut     inp inn outp outn vref iref clk rst_n range ci0 ci1 ci2 ci3 ci4 ci5
+        code_load qa0 qa1 qb0 qb1 c0 c1 c2 c3 c4 c5 cal_done cal_error vdd 0
+        betony4
