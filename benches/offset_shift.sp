* ----------------------------------------------------------------------------
* offset_shift.sp   comparator trip move with OTA2's output common mode
* ----------------------------------------------------------------------------
.include offset_fixture.inc

* ============================================================================
* Trip-point searches
* ============================================================================
* The trip point is found as in offset.sp, then again with OTA2's output
* common mode shifted by +10 and -10 mV, each time over +-3 mV about the
* first trip. The figure is the larger move.
.control
.include offset_trip.inc
let trip_zero = trip
let trip_up = 0
let trip_down = 0

* common mode up, then down
let center = trip_zero
let span = 3e-3
let shift = 0.01
.include offset_bisection.inc
let trip_up = trip

let shift = -0.01
.include offset_bisection.inc
let trip_down = trip

let shift_up = abs(trip_up - trip_zero) * 1000
let shift_down = abs(trip_down - trip_zero) * 1000
let offset_cm_shift_mv = shift_up
if shift_down gt shift_up
  let offset_cm_shift_mv = shift_down
end
if unsettled + unlatched + at_edge gt 0
  echo "error: $&unsettled trials ended without a logic level at dec, $&unlatched strobed a latch at no logic level, $&at_edge searches ended at a window edge"
else
  print offset_cm_shift_mv
end
.endc

.end
