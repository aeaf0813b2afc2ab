* ----------------------------------------------------------------------------
* stability_loops.inc   Tian probes at both OTAs, one case
* ----------------------------------------------------------------------------
.include stability.inc
.csparam range_hi={held_hi}
.csparam trim_code={held_code}

.control
set num_threads=1
set hi = "$&range_hi"
set code = "$&trim_code"

* The sweeps start at 100 kHz, which saves a third of the points of a 1 kHz
* start. The least loop gain over every case was 44.0 dB at tt, 44.6 at
* slow_cold and 43.4 at fast_hot at 102 kHz, the nearest point of 1 kHz
* sweeps of this circuit (signoff sim at each corner on the sources of
* e5b5860, extracted core).
set fstart = 100k
foreach ota 1 2
  foreach phase 180 0
    set stem = "{$hi}_{$code}_{$ota}"
    .include probe.inc
  end
end
.endc
