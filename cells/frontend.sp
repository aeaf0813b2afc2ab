* ----------------------------------------------------------------------------
* frontend.sp   calibration ladder and comparator
* ----------------------------------------------------------------------------
.subckt frontend outp outn vref vcm rlo rhi tlo thi cal sample strobe dec vdd
+ vss

* The threshold taps tlo and thi are ports so that betony4 can shunt the
* ladder units between them and the drive taps (calresistor). betony leaves
* them open.

* reference ladder
xladder  vref cal vcm rlo rhi tlo thi vdd vss                     ladder

* calibration comparator, threshold vcm +- 0.2 V
xcomp    outp outn thi tlo vcm sample strobe cal dec vdd vss      comparator
.ends frontend
