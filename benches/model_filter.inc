* ----------------------------------------------------------------------------
* model_filter.inc   biquad AC at a held code, OTA gain and input in place
* ----------------------------------------------------------------------------
.include ../cells/switches.sp
.include ../cells/ladder.sp
.include ../cells/comparator.sp
.include ../cells/network.sp
.include sources.inc
.include hold.inc

* input at common mode, 50 ohm source
vinp     inp_s   0    dc 0.4 ac 0.5
vinn     inn_s   0    dc 0.4 ac 0.5 180
rinp     inp_s   inp  50
rinn     inn_s   inn  50

* logic outputs held in reset with the code under test
xhold    0 0 0 0 dec 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 rnd cal reset sample
+        strobe hi cal_done cal_error vdd 0                       logic

* ============================================================================
* Biquad with current probes at the OTA inputs and outputs
* ============================================================================
xcore    i1p i1n o1p o1n bpp bpn i2p i2n o2p o2n outp outn vcm
+        iref hi vdd 0                                             core
xnet     inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn vref vcm hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset sample strobe dec vdd 0   network

vq1p     sum1b i1p  0
vq1n     sum1a i1n  0
vq2p     sum2b i2p  0
vq2n     sum2a i2n  0
vo1p     o1p   bpp  0
vo1n     o1n   bpn  0
vo2p     o2p   outp 0
vo2n     o2n   outn 0

* differential current into both OTA outputs, for the second excitation
ij1p     0     bpp  dc 0 ac 0
ij1n     0     bpn  dc 0 ac 0
ij2p     0     outp dc 0 ac 0
ij2n     0     outn dc 0 ac 0

.control
set num_threads=1
op
foreach hi 1 0
  alterparam held_hi = $hi
  reset
  ac dec 20 1k 1g
  let vin = v(inp) - v(inn)
  let h = (v(outp) - v(outn)) / vin
  let x1 = v(sum1b) - v(sum1a)
  let x2 = v(sum2b) - v(sum2a)
  let a1 = (v(bpp) - v(bpn)) / x1
  let a2 = (v(outp) - v(outn)) / x2
  let y1 = (i(vq1p) - i(vq1n)) / (2 * x1)
  let y2 = (i(vq2p) - i(vq2n)) / (2 * x2)
  wrdata filter_{$hi}.txt h a1 a2 y1 y2
  let v1 = v(bpp) - v(bpn)
  let v2 = v(outp) - v(outn)
  let c1 = i(vo1p) - i(vo1n)
  let c2 = i(vo2p) - i(vo2n)
  wrdata drive_{$hi}_input.txt x1 v1 c1 x2 v2 c2

  * the same with the input at rest and current driven into the outputs
  alter vinp acmag=0
  alter vinn acmag=0
  alter ij1p acmag=1
  alter ij1n acmag=1
  alter ij1n acphase=180
  alter ij2p acmag=1
  alter ij2n acmag=1
  alter ij2n acphase=180
  ac dec 20 1k 1g
  let x1 = v(sum1b) - v(sum1a)
  let x2 = v(sum2b) - v(sum2a)
  let v1 = v(bpp) - v(bpn)
  let v2 = v(outp) - v(outn)
  let c1 = i(vo1p) - i(vo1n)
  let c2 = i(vo2p) - i(vo2n)
  wrdata drive_{$hi}_output.txt x1 v1 c1 x2 v2 c2
  alter vinp acmag=0.5
  alter vinn acmag=0.5
  alter ij1p acmag=0
  alter ij1n acmag=0
  alter ij2p acmag=0
  alter ij2n acmag=0
end
.endc
