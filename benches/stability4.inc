* ----------------------------------------------------------------------------
* stability4.inc   betony4 rebuilt with a probe at every OTA
* ----------------------------------------------------------------------------
.include ../cells/section.sp
.include ../cells/frontend.sp
.include sources.inc
.include hold.inc
.param iref_dc=20u held_code=32 qa=0 qb=0

* input at common mode
vinp     inp_s   0    0.4
vinn     inn_s   0    0.4
rinp     inp_s   inp  50
rinn     inn_s   inn  50

* Q pins from bench sources
vqa0     qa0     0    {vdd*(qa - 2*floor(qa/2))}
vqa1     qa1     0    {vdd*floor(qa/2)}
vqb0     qb0     0    {vdd*(qb - 2*floor(qb/2))}
vqb1     qb1     0    {vdd*floor(qb/2)}

* logic outputs held in reset with the code under test
xhold    0 0 0 0 dec 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 rnd cal reset sample
+        strobe hi cal_done cal_error vdd 0                       logic

* ============================================================================
* Two sections with probes
* ============================================================================
* section A, loop held closed as in betony4
xcorea   sum1b_a sum1a_a x1p x1n bpap bpan sum2b_a sum2a_a x2p x2n ap an
+        vcm iref hi vdd 0                                        core
xseca    inp inn sum1a_a sum1b_a bpap bpan sum2a_a sum2b_a ap an rlo rhi hi
+        t0 t1 t2 t3 t4 t5 rnd 0 0 vdd 0                          section
xr1a     bpap bpan sum1a_a sum1b_a hi qa0 qa1 vdd 0               qresistor
* section A's output load, as in biquad4.sp
xloadap  ap   0    cap_cmim w=25.8u l=25.8u
xloadan  an   0    cap_cmim w=25.8u l=25.8u

* section B
xcoreb   sum1b_b sum1a_b x3p x3n bpbp bpbn sum2b_b sum2a_b x4p x4n outp outn
+        vcm iref hi vdd 0                                        core
xsecb    ap an sum1a_b sum1b_b bpbp bpbn sum2a_b sum2b_b outp outn rlo rhi hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset vdd 0                    section
xr1b     bpbp bpbn sum1a_b sum1b_b hi qb0 qb1 vdd 0               qresistor

xfront   outp outn vref vcm rlo rhi cal sample strobe dec vdd 0          frontend

* voltage probe from driver side x to load side y, current probe into x
vp1p     bpap  x1p  dc 0 ac 0
vp1n     bpan  x1n  dc 0 ac 0
vp2p     ap    x2p  dc 0 ac 0
vp2n     an    x2n  dc 0 ac 0
vp3p     bpbp  x3p  dc 0 ac 0
vp3n     bpbn  x3n  dc 0 ac 0
vp4p     outp  x4p  dc 0 ac 0
vp4n     outn  x4n  dc 0 ac 0
ip1p     0     x1p  dc 0 ac 0
ip1n     0     x1n  dc 0 ac 0
ip2p     0     x2p  dc 0 ac 0
ip2n     0     x2n  dc 0 ac 0
ip3p     0     x3p  dc 0 ac 0
ip3n     0     x3n  dc 0 ac 0
ip4p     0     x4p  dc 0 ac 0
ip4n     0     x4n  dc 0 ac 0
