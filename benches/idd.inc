* ----------------------------------------------------------------------------
* idd.inc   supply current in each range after calibration
* ----------------------------------------------------------------------------
.control
set num_threads=1
save vdd cal_done cal_error c0 c1 c2 c3 c4 c5 i(vsupply)
tran 2n 18u 0 10n
meas tran vfull find v(vdd) at=0.4u

* vsupply's current flows into its positive node
meas tran i_high avg i(vsupply) from=11u to=13u
meas tran i_low avg i(vsupply) from=16u to=18u
let idd_high_ma = -1e3 * i_high
let idd_low_ma = -1e3 * i_low

let t_read = 12.9u
.include readcode.inc
echo "idd_high_ma = $&idd_high_ma"
echo "idd_low_ma = $&idd_low_ma"
echo "cal_done = $&done"
.endc
