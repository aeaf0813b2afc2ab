* ----------------------------------------------------------------------------
* network.sp   biquad network around the two OTAs
* ----------------------------------------------------------------------------
.include section.sp
.include frontend.sp

.subckt network inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn vref vcm hi
+ t0 t1 t2 t3 t4 t5 rnd cal reset sample strobe dec vdd vss

* resistors, banks and switches
xsec     inp inn sum1a sum1b bpp bpn sum2a sum2b outp outn rlo rhi hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset vdd vss                  section

* Q resistor
* R1 is 0.7071 R less the lift that finite OTA bandwidth gives the dominant
* pole pair's Q, 1.56 % in the high range and 0.56 % in the low range, the
* values of the qresistor branch for the same Q. The pair then reads Q
* 0.7072 in the high range and 0.7067 in the low range (ac_high and ac_low
* at tt, extracted core). A plain second-order fit would read the OTAs'
* phase lag as some 3 % more Q, and R1 set for it leaves the pair 2.6 % low.
* R1 sits here rather than in the section, since betony4's sections take
* the programmable qresistor.
xr1p     bpp  sum1a hi vdd vss resistor rh=10.527k rl=108.50k
xr1n     bpn  sum1b hi vdd vss resistor rh=10.527k rl=108.50k

* ladder and comparator
xfront   outp outn vref vcm rlo rhi cal sample strobe dec vdd vss        frontend
.ends network
