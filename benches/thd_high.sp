* betony distortion, 0.5 Vpp differential at 100 kHz, high range
* ----------------------------------------------------------------------------
* thd_high.sp   calibrated filter driven at full swing
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=0.5u fin=100k vpp_diff=0.5 t_sine=11u

.control
set num_threads=1
save vdd outp outn cal_done cal_error c0 c1 c2 c3 c4 c5
tran 2n 26u 0 5n
meas tran vfull find v(vdd) at=0.4u
let t_read = 11u
.include readcode.inc
echo "cal_done = $&done"
echo "code = $&code"

* one whole period, 16 to 26 us, for the FFT
let vout = v(outp) - v(outn)
linearize vout
wrdata output.txt vout
.endc
.end
