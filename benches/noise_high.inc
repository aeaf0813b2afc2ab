* ----------------------------------------------------------------------------
* noise_high.inc   output noise at the calibrated code, high range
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

* differential output noise, 1 kHz to 1 MHz
noise v(outp,outn) vinp dec 20 1k 1meg
setplot noise2
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
