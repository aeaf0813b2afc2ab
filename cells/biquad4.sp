* ----------------------------------------------------------------------------
* biquad4.sp   two cascaded sections with one calibration front end
* ----------------------------------------------------------------------------
.include core.sp
.include section.sp
.include frontend.sp

.subckt biquad4 inp inn outp outn vref iref hi qa0 qa1 qb0 qb1 t0 t1 t2 t3 t4
+ t5 rnd cal reset sample strobe dec vdd vss

* Both iref pins are diode-connected inputs. The port takes 20 uA, because
* two of them on one 10 uA source would take about 5 uA each and halve every
* OTA current.

* ============================================================================
* Section A, input
* ============================================================================
* Its cal and reset are tied low, so its loop stays closed while B is
* calibrated and the ladder taps carry one R2 pair, the load that their ratio
* was set for. Its tap pins still go to rlo and rhi, which its tap switches,
* held off, load with their junctions alone.
xcorea   sum1b_a sum1a_a bpap bpan bpap bpan sum2b_a sum2a_a ap an ap an
+        vcm iref hi vdd vss                                      core
xseca    inp inn sum1a_a sum1b_a bpap bpan sum2a_a sum2b_a ap an rlo rhi hi
+        t0 t1 t2 t3 t4 t5 rnd vss vss vdd vss                    section
xr1a     bpap bpan sum1a_a sum1b_a hi qa0 qa1 vdd vss            qresistor

* Section A's outputs carry 1 pF a side. Loaded only by B's input
* resistors, A's OTA2 crossed near 370 MHz in the high range at slow_cold,
* where the nulling zero lifts its gain, with 45.3 deg (stability4, extracted
* core). With 1 pF the least margin there is 57.9 deg, and with 1.5 pF the
* low range fell to 54.7 deg at fast_hot.
xloadap  ap   vss  cap_cmim w=25.8u l=25.8u
xloadan  an   vss  cap_cmim w=25.8u l=25.8u

* ============================================================================
* Section B, output
* ============================================================================
* B drives the outputs and is the one calibrated. The one code serves all
* four banks.
xcoreb   sum1b_b sum1a_b bpbp bpbn bpbp bpbn sum2b_b sum2a_b outp outn outp
+        outn vcm iref hi vdd vss                                 core
xsecb    ap an sum1a_b sum1b_b bpbp bpbn sum2a_b sum2b_b outp outn rlo rhi hi
+        t0 t1 t2 t3 t4 t5 rnd cal reset vdd vss                  section
xr1b     bpbp bpbn sum1a_b sum1b_b hi qb0 qb1 vdd vss            qresistor

* ============================================================================
* Calibration front end, on B's outputs
* ============================================================================
xfront   outp outn vref vcm rlo rhi cal sample strobe dec vdd vss        frontend
.ends biquad4
