* ----------------------------------------------------------------------------
* section.sp   Tow-Thomas section network without R1
* ----------------------------------------------------------------------------
.subckt section inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn tpp tpn hi
+ t0 t1 t2 t3 t4 t5 rnd cal reset vdd vss

* lossy integrator, OTA1
* R = 15.12 kOhm, 5 % under 1/(w0 C) at C = 10.2 pF. At 15.92 kOhm the loop
* calibrated to code 23 at tt and 3 at slow_cold; at 15.12 kOhm the codes are
* 31, 9 and 57 at tt, slow_cold and fast_hot (ac_high, schematic).
xr4p     inp  sum1a hi vdd vss resistor rh=15.12k rl=154.3k
xr4n     inn  sum1b hi vdd vss resistor rh=15.12k rl=154.3k
xc1p     bpp  sum1a t0 t1 t2 t3 t4 t5 rnd vdd vss capbank
xc1n     bpn  sum1b t0 t1 t2 t3 t4 t5 rnd vdd vss capbank

* crossed feedback in place of the inverting stage
xr3p     outn sum1a hi vdd vss resistor rh=15.12k rl=154.3k
xr3n     outp sum1b hi vdd vss resistor rh=15.12k rl=154.3k

* lossless integrator, OTA2
xsel     bpp bpn tpp tpn drivep driven sum2a sum2b outp outn cal reset
+        vdd vss                                                  switches
xr2p     drivep sum2a hi vdd vss resistor rh=15.12k rl=154.3k
xr2n     driven sum2b hi vdd vss resistor rh=15.12k rl=154.3k
xc2p     outp sum2a t0 t1 t2 t3 t4 t5 rnd vdd vss capbank
xc2n     outn sum2b t0 t1 t2 t3 t4 t5 rnd vdd vss capbank

* wire load estimates
cwbpp    bpp    vss 30f
cwbpn    bpn    vss 30f
cwoutp   outp   vss 40f
cwoutn   outn   vss 40f
cws1a    sum1a  vss 15f
cws1b    sum1b  vss 15f
cws2a    sum2a  vss 15f
cws2b    sum2b  vss 15f
.ends section
