* ----------------------------------------------------------------------------
* thd.inc   THD run after calibration, output written
* ----------------------------------------------------------------------------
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
