* ----------------------------------------------------------------------------
* offset_bisection.inc   one bisection of the comparator trip point
* ----------------------------------------------------------------------------
* Control lines, included inside .control after offset_trip.inc has set up
* the counters. center, span and shift must be set before each inclusion,
* and the trip is left in trip.
let low = center - span
let high = center + span

while high - low gt resolution
  let mid = (low + high) / 2
  let vp = vcm_level + shift + th_half + mid / 2
  let vn = vcm_level + shift - th_half - mid / 2
  alter voutp dc = $&vp
  alter voutn dc = $&vn
  tran 50p $&t_stop 0 1n

  * latch at a logic level until the strobe, dec at one at the end
  let latch = vecmin(abs(v(xdut.hold) - vsupply / 2) + (time ge t_strobe) * vsupply)
  let last = length(v(dec)) - 1
  let level = v(dec)[last]
  destroy

  if latch lt 0.3 * vsupply
    let unlatched = unlatched + 1
  end
  if level gt 0.8 * vsupply
    let high = mid
  else
    if level lt 0.2 * vsupply
      let low = mid
    else
      let unsettled = unsettled + 1
      let low = mid
    end
  end
end

* a trip outside the window leaves the result within one interval of its edge
let trip = (low + high) / 2
if abs(trip - center) gt span - resolution
  let at_edge = at_edge + 1
end
