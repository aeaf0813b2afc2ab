* ----------------------------------------------------------------------------
* offset_trip.inc   counters and the trip search over +-8 mV
* ----------------------------------------------------------------------------
* Control lines, included at the top of .control. Every vector that the
* bisection sets is made here, ahead of the first analysis, because each
* transient's plot hides vectors made after it and destroy drops them.
set num_threads=1
save v(dec) v(xdut.hold)

* The direct Newton attempt at the operating point fails on this deck and
* costs itl1 (1000) iterations a trial, so gmin stepping starts at once. It
* takes about 80, and gave the same trips in 13-trial searches of tt samples
* 1 and 2 and slow_cold (schematic).
option noinit noopiter

let vsupply = @vsupply[dc]
let unsettled = 0
let unlatched = 0
let at_edge = 0
let low = 0
let high = 0
let mid = 0
let vp = 0
let vn = 0
let latch = 0
let last = 0
let level = 0
let trip = 0

* Every bisection stops at an interval of 16 uV or less and reports its
* middle, within 8 uV of the trip (10 trials over +-8 mV, 9 over +-3 mV).
* A finer search buys nothing, because the trip itself moves within a band
* about 8 uV wide with the time step (tt sample 13, schematic, 0.5 uV
* searches: 244.9 to 253.2 uV for maximum steps from 50 ps to 1 ns, with no
* trend).
let resolution = 16e-6

let center = 0
let span = 8e-3
let shift = 0
.include offset_bisection.inc
