* ----------------------------------------------------------------------------
* ac_low.inc   AC response at the calibrated code, low range
* ----------------------------------------------------------------------------
.include hold.inc
.include fixture.inc
.param held_hi=1

.control
set num_threads=1
op
let check_out = v(outp) - v(outn)
let check_bp = xdut.xbiquad.bpp - xdut.xbiquad.bpn
let check_vcm = xdut.xbiquad.vcm
echo "check_out = $&check_out"
echo "check_bp = $&check_bp"
echo "check_vcm = $&check_vcm"

* low range with the code held, mismatch kept across reset
alterparam held_hi=0
reset
ac dec 40 100 10meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata response.txt h
.endc
