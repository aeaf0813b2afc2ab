* ----------------------------------------------------------------------------
* readcode.inc   control lines that read the code pins
* ----------------------------------------------------------------------------
* Needs vfull and t_read set; leaves code, done and error as vectors.
meas tran bit0 find v(c0) at=$&t_read
meas tran bit1 find v(c1) at=$&t_read
meas tran bit2 find v(c2) at=$&t_read
meas tran bit3 find v(c3) at=$&t_read
meas tran bit4 find v(c4) at=$&t_read
meas tran bit5 find v(c5) at=$&t_read
meas tran done_v find v(cal_done) at=$&t_read
meas tran flag_error find v(cal_error) at=$&t_read
let half = vfull / 2
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half)
let done = done_v gt half
let error = flag_error gt half
