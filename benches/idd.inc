* ----------------------------------------------------------------------------
* idd.inc   supply current in each range after calibration
* ----------------------------------------------------------------------------
.control
set num_threads=1
save vdd cal_done cal_error c0 c1 c2 c3 c4 c5 i(vsupply)
tran 2n 13u 0 10n
meas tran vfull find v(vdd) at=0.4u

* vsupply's current flows into its positive node
* Calibration ends near 9.2 us and the range changes at 11 us. At tt the
* averages over 10 to 11 us and over the second microsecond after a range
* change matched those over 11 to 13 us and 3 to 5 us after it within
* 0.002% (hand run of idd.sp with the range changed at 13 us, extracted core).
meas tran i_high avg i(vsupply) from=10u to=11u
meas tran i_low avg i(vsupply) from=12u to=13u
let idd_high_ma = -1e3 * i_high
let idd_low_ma = -1e3 * i_low

let t_read = 10.9u
.include readcode.inc
echo "idd_high_ma = $&idd_high_ma"
echo "idd_low_ma = $&idd_low_ma"
echo "cal_done = $&done"
.endc
