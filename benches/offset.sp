* ----------------------------------------------------------------------------
* offset.sp   comparator trip point
* ----------------------------------------------------------------------------
.include offset_fixture.inc

* ============================================================================
* Trip-point search
* ============================================================================
* The trip point is the differential input (outp - outn) - (thp - thn) at
* which dec changes, found by bisection. Each trial is a fresh transient from
* the sampling phase with the latch cleared, so no decision carries over into
* the next one. It counts only if the latch held a logic level until the
* strobe and dec has settled to one at the end of the strobe cycle.
.control
.include offset_trip.inc

let offset_mv = trip * 1000
if unsettled + unlatched + at_edge gt 0
  echo "error: $&unsettled trials ended without a logic level at dec, $&unlatched strobed a latch at no logic level, $&at_edge searches ended at a window edge"
else
  print offset_mv
end
.endc

.end
