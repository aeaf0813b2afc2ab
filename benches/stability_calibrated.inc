* ----------------------------------------------------------------------------
* stability_calibrated.inc   probes at codes 0, 63 and the calibrated one
* ----------------------------------------------------------------------------
* Second run of benches/calibrated.py, at the code that its calibration
* transient found. Every sweep solves its own operating point.
.include stability.inc
.csparam calibrated={held_code}

.control
set num_threads=1
op
let check_out = v(outp) - v(outn)
let check_bp = v(bpp) - v(bpn)
let check_vcm = v(vcm)
echo "check_out = $&check_out"
echo "check_bp = $&check_bp"
echo "check_vcm = $&check_vcm"

set calibrated = "$&calibrated"
set fstart = 1k
foreach hi 1 0
  foreach code 0 63 $calibrated
    alterparam held_code = $code
    alterparam held_hi = $hi
    reset
    foreach ota 1 2
      foreach phase 180 0
        set stem = "{$hi}_{$code}_{$ota}"
        .include probe.inc
      end
    end
  end
end
.endc
