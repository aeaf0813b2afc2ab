* ----------------------------------------------------------------------------
* ac_high.inc   AC response at the calibrated code, high range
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
ac dec 40 1k 100meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata response.txt h
.endc
