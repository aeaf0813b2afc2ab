* ----------------------------------------------------------------------------
* biquad.sp   Tow-Thomas biquad with its calibration front end
* ----------------------------------------------------------------------------
.include core.sp
.include network.sp

.subckt biquad inp inn outp outn vref iref hi t0 t1 t2 t3 t4 t5 rnd cal reset
+ sample strobe dec vdd vss
xcore    sum1b sum1a bpp bpn bpp bpn sum2b sum2a outp outn outp outn vcm
+        iref hi vdd vss                                          core
xnet     inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn vref vcm hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset sample strobe dec vdd vss network
.ends biquad
