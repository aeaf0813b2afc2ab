* ----------------------------------------------------------------------------
* stability.inc   biquad rebuilt with a probe at both OTAs
* ----------------------------------------------------------------------------
* The biquad rebuilt from the core and the network, with a probe between
* each OTA's output pins and everything they drive, its own common-mode
* sense included.
.include ../cells/network.sp
.include sources.inc
.include hold.inc

* input at common mode
vinp     inp_s   0    0.4
vinn     inn_s   0    0.4
rinp     inp_s   inp  50
rinn     inn_s   inn  50

* logic outputs held in reset with the code under test
xhold    0 0 0 0 dec 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 rnd cal reset sample
+        strobe hi cal_done cal_error vdd 0                       logic

* ============================================================================
* Biquad with probes
* ============================================================================
xcore    sum1b sum1a x1p x1n bpp bpn sum2b sum2a x2p x2n outp outn vcm
+        iref hi vdd 0                                             core
xnet     inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn vref vcm hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset sample strobe dec vdd 0   network

* voltage probe from driver side x to load side y, current probe into x
vp1p     bpp   x1p  dc 0 ac 0
vp1n     bpn   x1n  dc 0 ac 0
vp2p     outp  x2p  dc 0 ac 0
vp2n     outn  x2n  dc 0 ac 0
ip1p     0     x1p  dc 0 ac 0
ip1n     0     x1n  dc 0 ac 0
ip2p     0     x2p  dc 0 ac 0
ip2n     0     x2n  dc 0 ac 0
