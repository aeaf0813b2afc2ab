* ----------------------------------------------------------------------------
* frontend.sp   calibration ladder and comparator
* ----------------------------------------------------------------------------
.subckt frontend outp outn vref vcm rlo rhi cal sample strobe dec vdd vss

* reference ladder
xladder  vref cal vcm rlo rhi tlo thi vdd vss                     ladder

* calibration comparator, threshold vcm +- 0.2 V
xcomp    outp outn thi tlo vcm sample strobe cal dec vdd vss      comparator
.ends frontend
