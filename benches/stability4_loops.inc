* ----------------------------------------------------------------------------
* stability4_loops.inc   Tian probes at the four OTAs, one case
* ----------------------------------------------------------------------------
.include stability4.inc
.csparam range_hi={held_hi}
.csparam q_code={qa}
.csparam trim_code={held_code}

.control
set num_threads=1
set hi = "$&range_hi"
set q = "$&q_code"
set code = "$&trim_code"

* The sweeps start at 100 kHz, where every loop gain is still above 40 dB
* in both ranges, to save a third of the points of a 1 kHz start.
set fstart = 100k
foreach ota 1 2 3 4
  foreach phase 180 0
    set stem = "{$hi}_{$q}_{$code}_{$ota}"
    .include probe.inc
  end
end
.endc
