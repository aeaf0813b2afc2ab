.. ----------------------------------------------------------------------------
.. notes.rst   design failures met on the first cut
.. ----------------------------------------------------------------------------

============
Design notes
============

Each entry is a failure met while building the first cut, with its cause and
fix. Sections 1 to 5 give figures from the schematic core; section 6 names the
netlist and run of each figure.

1. OTA and bias
===============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The OTA latched with both outputs at vdd.
     - The filter pulled the input common mode near 0.97 V, which cut off the
       pair, and the fixed fold sink (150 uA) exceeded the PMOS load (100 uA).
     - Fixed sink cut to 75 uA, with the CMFB-controlled sink (125 uA) able
       to take away the rest.
   * - Output common mode 7 to 9 mV off vcm.
     - The CMFB diode sat at another Vds than the sinks it mirrors, and the
       PMOS sources were short.
     - Cascoded CMFB diode and L = 1 um PMOS sources. The error is now within
       +-6.4 mV over corners.
   * - A common-mode probe at the output pins measured -44 dB of loop gain.
     - The CMFB sense resistors were inside the cell, ahead of the probe.
     - ``ota`` has sense pins (``senp``, ``senn``) that ``core`` ties to the
       outputs, so the stability bench breaks the output with its sense.
   * - Common-mode margin of 37 to 48 deg in the low range.
     - The vcmfb pole, loaded by the CMFB sink gates, sat too low.
     - CMFB diodes at 2.5 times the current with a 2:1 mirror (58 deg at tt).
   * - OTA2 differential margin of 56 deg in the low range.
     - Nulling resistor too small for the low-range gm2.
     - Nulling resistor raised from 520 to 800 ohm. At 1.2 kOhm a second
       crossing appeared near 700 MHz.
   * - The open-loop bench fell back to a transient operating point.
     - Capacitor-only nodes floated, and the 1 GOhm DC servo dropped volts on
       gate leakage.
     - 1 MOhm to the capacitor nodes and a 10 kOhm, 1 F servo in the bench.
   * - OTA input noise of 18.2 nV/rtHz and OTA2 offset sigma of 0.64 mV at
       tt (``ota`` runs ota_tt and ota_before_mc).
     - Flicker noise and threshold mismatch of the fold sinks (40 um2 a side
       at a gm of 0.7 of the pair's), the PMOS loads and the pair.
     - Pair of 48 fingers of 10u/0.5u, sinks of 24 fingers of 5u/2u a side,
       PMOS loads of 16 fingers of 10u/2u: 9.83 nV/rtHz and 0.453 mV (runs
       ota_after_tt and ota_final_mc).
   * - DC gain of 53.4 dB at fast_hot.
     - x1 sat at 0.36 V, the second stage's Vgs, and left the NMOS fold
       cascode in triode (Vds 0.10 V against a Vdsat of 0.17 V).
     - Second-stage NMOS halved to 20u (x1 at 0.42 V) and the fold cascodes
       widened to 80u: 63.1 dB.
   * - With a 1u/1.5u cascode-gate diode the gain read 48.5 dB at fast_hot.
     - The diode's overdrive grows with temperature faster than the sinks'
       Vdsat, so the fold node rose to 0.39 V, 30 mV under x1.
     - A 1.5u/1u diode: fold node at 0.27 V at fast_hot and 0.22 V at tt.
   * - Output common mode 15.9 mV under vcm at slow_cold.
     - The CMFB pair carried twice its old current in its old width, which
       lifted ctail to 0.96 V and left the ctail source 0.12 V at 1.08 V.
     - CMFB pair of 20 fingers of 10u/0.5u: -3.1 mV at slow_cold with a
       250 uA ctail, -7.7 mV with the 400 uA that the common-mode margin
       needed later (row below).
   * - Calibrated Q of 0.756 at tt with a 5.4 pF Miller capacitor
       (``ac_high``).
     - The capacitor had been sized to bring OTA2's unity-gain frequency
       into 110 to 250 MHz, which left a gain-bandwidth of about 64 MHz
       against the 140 MHz the filter was fitted to.
     - Miller capacitor scaled with the pair's gm (rows below).
   * - Low-range phase margins of 52.2 deg (differential) and 47.1 deg
       (common mode) at fast_hot, with a 2.0 pF Miller capacitor and a
       950 ohm nulling resistor.
     - The second pole and the vcmfb pole, which carries about six times
       the old sink gate area, sat too near the crossover.
     - 2.45 pF (three 18u x 30u units), 1.1 kOhm, and the CMFB diode at
       200 uA (ctail 400 uA): 59.3 and 53.0 deg. The gain-bandwidth in the
       ``ota`` bench is 119 MHz at tt, against 140 MHz before, and the
       calibrated Q 0.7149 at tt.
   * - High-range differential margin of 49.4 deg at slow_cold with a
       1.25 kOhm nulling resistor.
     - At slow_cold the high range loses margin as the resistor grows (72.3,
       61.0 and 49.4 deg for 3.6, 4.1 and 4.6 um), while the low range at
       fast_hot gains (57.5 deg at 4.1 um, 59.6 at 4.6 um, with 2.25 pF).
     - 4.1 um (1.1 kOhm), with the Miller capacitor raised from 2.25 to
       2.45 pF for the low range.
   * - Unity-gain frequency of 97.6 MHz (OTA1) and 408.0 MHz (OTA2) at tt,
       86.3 to 118.5 and 295.4 to 550.3 MHz over corners, against 110 to
       250 MHz, read as the gain's fall through unity.
     - The bench loaded OTA1 with 10.2 pF to ground, which the filter does
       not (OTA1 drives R2 into the next virtual ground, and its own
       capacitor goes to its summing node). With a resistive load the gain
       never falls through unity, because above the second stage's pole the
       pair's current flows through the Miller capacitor into the load
       (1 GHz sweep). No Miller capacitor brought both crossings into the
       window and kept the gain-bandwidth that Q needs.
     - OTA1 loaded by R2 alone, and the unity-gain frequency read as the
       model's ft, DC gain times the -3 dB frequency (``gbw_mhz``): 117.6 to
       128.3 MHz over tt, slow_cold and fast_hot, 119.8 at tt (``ota`` run
       ota_fix, schematic core).
   * - Input noise of 15.9 nV/rtHz in the low range at tt.
     - Thermal noise of the pair and the PMOS loads at a quarter of the
       current.
     - None. The low range prints as ``noise_low_nv``. The output-noise row
       is judged in the high range.
   * - In the low range at slow_cold the fold node sits at 91 mV, 12 mV under
       the sinks' Vdsat, and OTA2's offset sigma is 0.51 mV in the low range.
     - The cascode-gate diode's overdrive falls with the square root of the
       current, while the sinks' Vdsat nears its weak-inversion floor, and
       the sinks' gm rises against the pair's.
     - None. A narrower diode puts the cascode in triode at fast_hot (row
       above). The gain there is 69.8 dB and the common mode within 3.8 mV.

2. Passive network
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ladder drew 100.6 uA at fast_hot with cal = 1, over 100 uA.
     - A 1125 ohm unit.
     - Unit raised to 1160 ohm (97.8 uA).
   * - The loop selector's Ron runs from 8.7 to 748 ohm over 0.2 to 0.6 V at
       slow_cold, against a 10 ohm flatness target.
     - At 1.08 V and -40 C neither device of a transmission gate conducts
       well between 0.5 and 0.6 V, whatever its width.
     - None yet. At 100 kHz the OTA1 outputs swing about +-13 mV, so THD is
       not at risk. During calibration R2 carries about 44 ohm (0.25%) more at
       slow_cold than while filtering. Listed in ``signoff/pending``.
   * - Every mismatch seed gave the same draw in a block testbench.
     - The testbench's own ``.option seed`` line did not take effect.
     - The seed line goes in the model header, as the sign-off tool writes it.

3. Comparator and logic
=======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``dec`` was 1 even at -20 mV of input.
     - The floating gate plates followed the StrongARM's channel charge
       (about 0.18 V), and unequal switch resistance at 0.6 and 0.2 V turned
       that into offset.
     - A static PMOS preamplifier with rppd loads between the plates and the
       core, and wider plate-side switches.
   * - Up to 0.75 mV of trip hysteresis.
     - The NOR latch loaded the core by its stored state.
     - Equal inverters and a NAND latch. The worst common-mode shift is now
       0.010 mV.
   * - Offset sigma of 1.08 to 1.10 mV, near the 1.2 mV limit.
     - The StrongARM core dominated at a preamplifier gain of 5.6.
     - rppd loads of 35 to 45 kOhm (gain 7.1) and longer latch devices
       (0.82 mV in a block run, 1.00 mV in the sign-off run after the enable
       below was added).
   * - The preamplifier drew 23 uA while filtering.
     - It had no enable.
     - ``cal`` enables its bias, so it draws nothing outside calibration.
   * - The logic outputs read 0 in every ``op``, ``ac`` or ``.noise`` run.
     - ngspice's d_cosim runs its co-simulation once per session, and
       XSPICE digital nodes read 0 at an operating point that follows a
       transient.
     - The small-signal benches run twice (``benches/calibrated.py``): a
       calibration transient, then the small-signal run with the logic held
       in reset by bench sources, at the same seed. The second run checks
       three mismatch-dependent levels against the first.

4. Biquad and benches
=====================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Q was 0.722 at tt with R1 predistorted by 1.2%.
     - The OTAs in place lift Q by some 2.2%, more than the plan's estimate.
     - R1 set 3.3% under 0.707 R from an AC fit at tt (Q 0.707).
   * - The low-range corner sat 2.3% above a tenth of the high one.
     - Finite OTA gain and bandwidth move the two ranges differently, and
       the code is found in the high range.
     - Every low-range resistor sits 2% above ten times its high value.
   * - The operating point of the small-signal runs had no supply.
     - A PWL source gives its value at t = 0 in an ``op``.
     - Bench supplies and references carry a ``dc`` value as well.
   * - The THD bench drove 1 Vpp differential.
     - Its amplitude parameter was read as the differential peak.
     - The fixture takes ``vpp_diff``, the differential peak-to-peak.
   * - The calibration put tt at code 23 and slow_cold at code 3, close to
       the bottom of the bank.
     - The calibrated loop needs about 9.5 pF at tt, not the 10.2 pF of the
       plan. The measured pole frequency sits some 3% under 1/(2 pi R C),
       which points at the OTAs in place; the cause was not isolated.
     - R set to 15.12 kOhm, 5% under, which puts tt near code 31.
   * - The calibrated corner sat 2% high at tt (1.0197 MHz).
     - The ladder's loading and the OTA2 and comparator lags.
     - The two middle ladder units are 4.1% long, which lifts the unloaded
       ramp drive against the threshold by 2.0% (994.8 kHz). R2
       draws about 6.6 uA from rhi into rlo against 85 uA in the string,
       which lowers that ratio by 3.9% (nodal solution of the loaded
       string). The loading is a ratio of rppd, so
       it tracks over corners. The comparator's lag at the ramp rate adds
       to it. The 4.1% was set from the calibrated corner, not summed from
       these terms.
   * - The system bench at slow_cold was voided by ``Error: time reversal in
       Icarus Shim VPI``, although it ran to the end.
     - ngspice rejected a step after the co-simulation had advanced, and
       d_cosim cannot rewind Icarus. It reports any rewind longer than one
       Verilog tick (1 ps).
     - The co-simulation wrapper ticks at 10 ns, no finer than the benches'
       largest analog step. The integration window stays exactly 320 ns.
   * - The small-signal operating point failed at slow_cold, and ngspice's
       transient fallback ramped the supplies from zero, so the AC ran on a
       dead circuit. The mismatch check of the two-run driver caught it.
     - The comparator's gate plates float while it holds, which leaves the
       matrix nearly singular at -40 C.
     - The comparator holds both gate plates at vcm while ``cal`` = 0, so
       every small-signal run finds its operating point with no shunt
       option. The driver fails any run that falls back to a transient
       operating point. (The first mend, ``.option rshunt=1e12`` in the
       benches, is gone.)
   * - A mismatch sample of ``ac_high`` at slow_cold failed with no figure,
       because a message from ngspice landed inside the printed line
       ``check_bp = ...``.
     - The two-run driver sent ngspice's messages and figures to one file.
     - Messages go to a file of their own.
   * - Two mismatch samples of ``ac_high`` at slow_cold failed in the
       calibration run, which the driver rejected for a transient operating
       point.
     - The transient starts from zero supply, where the fallback is harmless,
       but the driver applied the small-signal rule to both runs.
     - The fallback fails only the small-signal run.
   * - Loop variables of the stability and offset benches were lost.
     - ngspice keeps a vector in the plot of its analysis, so each new
       analysis hides the vectors made before it.
     - Loop variables are shell variables (``set``, ``foreach``), or vectors
       made before the first analysis.
   * - ngspice refused ``let x = a > b`` and the string test ``$mode eq dm``
       was always false.
     - ``>`` is an output redirect, and ``eq`` compares vectors.
     - ``gt``, and numeric loop variables.
   * - With the OTA redesigned for noise and offset (in-place
       gain-bandwidth 119 MHz at tt against 140), Q read 0.7149 in the high
       range at tt (code 30, 1.0055 MHz) and 0.7099 in the low range
       (``ac_high`` and ``ac_low``, schematic core).
     - The lower bandwidth raises the Q lift that the plain second-order
       fit reads, to 4.30% in the high range and 1.70% in the low range.
     - R1 is 10.25 kOhm and 107.28 kOhm. Q then read 0.7071 in both ranges
       at tt, 0.7067 at slow_cold and 0.7076 at fast_hot, and the
       calibrated corner 0.9974, 1.0020 and 0.9948 MHz, so the ladder ratio
       was kept. Over the crossings Q spans 0.6999 (ss_bcs_cold) to 0.7175
       (ff_wcs_hot), the upper end just under the limit of 0.7176
       (``ac_high`` of the crossings, schematic core).
   * - On the bank of 7.56 pF betony calibrated from code 8 (ff_wcs_hot) to
       58 (ss_bcs_cold), and betony4 two to three codes higher, up to 61,
       against the window of codes 5 to 58 that keeps every nominal code
       some 3.8 sigma of mismatch from either end of the bank.
     - The fixed part was set for betony alone, and betony4's tap shunts
       raise its calibrated capacitance by 1.8%.
     - ``cfix`` is 7812 fF, three codes more, and every code fell by exactly
       three, with the corner and Q unchanged to the digits printed. The
       window is filled with no code to spare (table below).

The calibrated codes before and after the bank was re-centred are given
below, from ``ac_high`` for betony and the ``betony4`` bench, each at its
corner or crossing (schematic core, OTA of 119 MHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - betony, 7560 fF
     - betony4, 7560 fF
     - betony, 7812 fF
     - betony4, 7812 fF
   * - ff_wcs_hot
     - 8
     - 10
     - 5
     - 7
   * - slow_cold
     - 9
     - 11
     - 6
     - 8
   * - tt
     - 30
     - 33
     - 27
     - 30
   * - fast_hot
     - 57
     - 60
     - 54
     - 57
   * - ss_bcs_cold
     - 58
     - 61
     - 55
     - 58

The rows below follow the bank's re-centring.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the quiet OTA, two mismatch samples of ``ac_high`` at
       slow_cold and betony4's run at slow_cold stopped on "check_vcm
       differs between the runs" (CI run of fa0c971): vcm read 56 to
       65 uV under the operating point's value, against the 50 uV to
       which ``calibrated.py`` holds the two runs.
     - While the tap string runs, vref sags by its source resistance and
       vcm with it by some 4 mV. Once calibration ends vcm settles with
       the string's 100 kOhm against the decoupling capacitor and the
       CMFB pairs' gates, which the quiet OTA made four times wider, a
       time constant of about 0.5 us. In a hand run of the failing
       sample vcm sat 379, 135 and 65 uV under its final value at 11,
       11.5 and 11.9 us.
     - The calibration runs last 13 us and read their levels at 12.9 us.
       A vcm string of half the resistance settled sooner but cut the
       common-mode margin at fast_hot from 54.0 to 45.2 deg (betony's
       ``stability``, extracted core), so the string stays at 200 kOhm a
       half.
   * - The dominant pole pair's Q, which the locked row ``q_high`` now
       reads, was 0.6886 at tt against at least 0.6964, where the plain
       second-order fit read 0.7079 (``ac_high`` at tt, extracted core,
       code 27, run before any change). The -3 dB corner lay 2.7% under
       the pair's pole frequency (0.9975 against 1.0253 MHz).
     - R1 (10.25 and 107.28 kOhm) was set for the plain fit up to twice
       the corner, which reads the phase of the OTAs' far poles and zero
       as some 3% more Q. The OTAs lift the pair's Q by only 1.56% in the
       high range, so R1 sat 2.6% low.
     - R1 is 10.527 and 108.50 kOhm, the values of the qresistor branch
       for Q 0.7071: the pair reads 0.7075 and 0.7068 in the high and low
       range at code 27, and the corner rose to 1.0248 MHz (``ac_high``
       and ``ac_low`` at tt). The two middle ladder units went from 4.1%
       to 9.7% long, which raises the loaded ratio of ramp drive to
       threshold by 2.46% (nodal solution): 1.0005, 0.9998 and 0.9955 MHz
       at tt, slow_cold and fast_hot, and 98.96, 99.59 and 98.33 kHz in
       the low range. betony4 found the same code as betony at tt on that
       ratio without its tap shunts (1.0004 MHz), so ``calresistor`` and
       the front end's threshold-tap ports are gone. The codes rose by
       three to four (30, 9 and 58 at tt, slow_cold and fast_hot on the
       7812 fF bank). A first re-centring to 7728 fF moved them up by one
       more, the wrong way (8 at ff_wcs_hot, 60 at ss_bcs_cold);
       ``cfix`` is now 7980 fF, which gives betony 5 (ff_wcs_hot), 7
       (slow_cold), 28 (tt), 56 (fast_hot) and 57 (ss_bcs_cold), and
       betony4 5 and 57 at ff_wcs_hot and ss_bcs_cold. The pair's Q spans
       0.7036 (ss_bcs_cold) to 0.7100 (ff_wcs_hot) over the corners and
       crossings. The model's defaults of R1, ``C_FIXED`` and the tap
       ratios follow. Every figure here is from ``signoff sim`` of one
       bench at one corner or crossing (``sweeps/crossings.toml`` and
       ``sweeps/crossings4.toml`` for the crossings), extracted core; the
       corners and two crossings ran on the 7728 fF bank, whose codes are
       those above plus three. In the CI run of 1c0bcbc ``q_high`` reads
       0.7061 to 0.7072 and the calibrated corner 0.9955 to 1.0005 MHz.

5. Start-up, power-up order and crossings
=========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The start-up figure could not fail. A start-up slower than about
       1 us, or a common mode stuck at a rail, still read under 3 us.
     - The system bench compared each common mode with its own value at
       1.95 us, and ``rst_n`` rose at 2 us.
     - Each common mode is compared with the vcm tap over a window that
       ends just before ``rst_n`` rises at 6 us. A common mode still more
       than 10 mV away at the end of the window reads as the whole window.
       At tt the start-up reads 0.066 us (``system``, schematic), because
       the common modes follow the vcm tap as vref ramps.
   * - With ``iref`` 5 us late (it ramps from 5 to 6 us, as ``rst_n``
       rises), the filter must show a broken power-up order.
     - A dead bias leaves both common modes far from the vcm tap.
     - None needed. ``make power-order`` (``benches/system_iref_late.sp``,
       tt, extracted core, run on the sources of 05a4e7f) reads a start-up
       of 4.37 us, as the schematic core did before, over the 3 us limit of
       the row ``startup``. The calibration still ends with code 31 and
       ``cal_error`` clear, because the 256 settle cycles after ``rst_n``
       rises let the late bias arrive before the first ramp.
   * - The start-up read -0.17 us at one corner of the CI run of e86f05c
       (schematic).
     - The common modes follow the vcm tap while vref ramps with the
       supply, and came within 10 mV of it before the supply reached 90%.
     - Common modes already within 10 mV when the supply reaches 90% read
       as zero start-up. A common mode that never left the 10 mV band has
       no falling crossing; its measure then fails and keeps a time of
       zero, which also reads as zero.

6. Drawn core in the benches
============================

Every bench of ``signoff/betony.toml`` simulates the core extracted by
signoff from ``build/layout/core.gds``, with the network's cells as
schematics. The figures below are from single-bench runs of ``signoff sim
signoff/betony.toml BENCH --corner CORNER`` on that netlist, or from hand runs
of copied run folders, except where a row names a CI run or a make target.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``headroom`` gave no figure on the extracted core (no such vector
       as ``vsd1``).
     - The extracted core is flat: the node ``x1/tail`` of the schematic
       is ``x1_tail`` there.
     - The bench probes ``xdut.xbiquad.xcore.x1_tail`` and ``x2_tail``. It
       now needs the extracted core and gives no figure on the schematic.
       At slow_cold it reads 180.4 mV (extracted) against 178.8 mV on the
       schematic in the CI run of e86f05c.
   * - At slow_cold on the extracted core, the operating point of
       ``headroom`` and ``system`` failed gmin and source stepping, and
       ngspice went on with its transient fallback.
     - A transient's operating point is solved at the sources' time-zero
       values, zero supply, where every device is off and the nodes are
       held only by junctions and gmin. The extracted core has 419 MOS
       instances, one for each drawn finger, against 89 in the schematic
       (where a multi-finger device is one instance with ``ng``), and
       Newton needed more than the default 100 iterations.
     - ``itl1=500`` in the ``[spice]`` options of the configurations.
       ``headroom`` at slow_cold then converges directly, and ``system``
       and ``thd_high`` at slow_cold through dynamic gmin stepping, with
       no fallback. ``system`` at slow_cold read the same start-up
       (0.3131 us) and gain (-0.0086 dB) with and without the change.
   * - In the CI run of 3fa1e3a, the time-zero operating point of
       ``system`` and ``thd_high`` at slow_cold again fell back to ngspice's
       transient operating point (gmin and source stepping failed), after
       each sense resistor became one device and the nulling resistors grew.
     - The same zero-supply solve as the row above; with the changed
       netlist, 500 Newton iterations no longer did for gmin stepping.
       Which of the two changes tipped it was not traced.
     - ``itl1=1000``. In copies of both run folders, stopped after 4 ns,
       the operating point then converged through dynamic gmin stepping,
       and the initial transient solution matched the fallback's within
       10 uV (outputs 0.30781 V, supply 0).
   * - At ff, 1.32 V, 85 C with wcs passives (a crossing of ``make
       crossings``), the small-signal operating point of ``ac_high`` on the
       extracted core met a singular matrix at the nodes between the sense
       resistors' bars. Gmin and source stepping failed, and the transient
       fallback left a dead circuit (vcm tap at -0.65 mV), which the
       two-run driver rejected.
     - The series bars add nodes held only by rppd, whose pivots fell under
       ngspice's default relative threshold (``pivrel`` 1e-3).
     - ``.option pivrel=1e-2`` in ``benches/hold.inc``, the held state of
       every small-signal run. That operating point then converges through
       dynamic gmin stepping (vcm tap 0.3999 V).
   * - In the first ``make mismatch`` run, sample 14 of ``ac_high`` at
       slow_cold (code 10) failed its small-signal operating point in the
       same way, with and without ``pivrel``.
     - Dynamic gmin stepping cut gmin by 10 at a time and lost the
       solution on the way down.
     - ``gminfactor=3`` in the same ``.option`` line: that sample then
       converges through dynamic gmin stepping (vcm tap 0.3993 V). Both
       options were tried on those two decks by hand, in copies of their run
       folders. At slow_cold, the small-signal run of ``ac_high`` at code 9
       gave the same printed figures with and without both options (largest
       difference 5e-9 of the response).
   * - With both options, ``make mismatch`` still lost sample 15 at tt
       (code 28) to a failed small-signal operating point, again with
       singular pivots at nodes between sense-resistor bars. ``gminfactor``
       2 or 1.5, or ``pivrel`` 5e-2, did not mend it.
     - Each sense resistor is drawn as ten 19 um rppd bars in series, and
       the extracted core keeps the nine nodes between them, each held by
       two rppd only. In a copy of that sample's extracted netlist with
       each chain merged into one rppd of the summed length (and the
       capacitance of the inner nodes left out), the operating point
       converged through dynamic gmin stepping (vcm tap 0.3995 V).
     - Each sense resistor is now one straight 190 um rppd. The four lie in
       rows under the core, each starting at its own OTA's pins and running
       toward the other OTA, and their far ends return to ``scm`` on Metal3.
       A straight 190 um device is longer than one OTA, so the core grew
       from 26881 to 29511 um2. The command of ``make mismatch``, run with
       -j 7, then found the operating point of all 60 samples at tt and
       slow_cold, and of both nominal runs (Mismatch spread).
   * - ``make crossings`` on the extracted core: ``pm_differential`` reads
       54.58 deg at ss, 1.08 V, 85 C and 54.64 deg at ss, 1.08 V, -40 C,
       both with bcs passives, under the 55 deg of the row
       (``doc/crossings.rst``).
     - The extracted core's wiring (2054 fF in all, signoff's pex figure)
       costs about 4 deg of differential margin wherever it was compared:
       60.6 to 56.7 deg at fast_hot in the CI runs of e86f05c (schematic)
       and 7866f91 (extracted). The worst loop is OTA2's, differential, low
       range. In hand runs on copies of the ss, 85 C, bcs netlist at code
       63, leaving out the extracted capacitance of one group of nodes at a
       time gave back 2.3 deg for the fold nodes f1 and f2 (1.2 deg of it
       their coupling to each other), 1.1 deg for x1 and x2, 0.8 deg for the
       outputs and 0.6 deg for the tail.
     - Nulling resistor raised from about 800 ohm to about 1.1 kOhm (rppd
       1 um wide, 3.1 um to 4.1 um long). The same hand runs read 54.6,
       56.4, 58.1 and 59.9 deg for 3.1, 3.6, 4.1 and 4.6 um. A larger Miller
       capacitor also restores the margin, but lowers the OTA bandwidth that
       sets the pole Q. ``make crossings`` then reads 58.12 deg at ss, 85 C
       and 58.95 deg at ss, -40 C. Beyond three times each crossover, the
       loop gain of every probe there stays below -2.5 dB (OTA2's common
       mode loop, high range, ff, wcs, -40 C), so no second crossing
       appears.
   * - The benches run longer on the extracted core.
     - The 419 MOS instances above, and 1084 extracted capacitors.
     - ``system`` at slow_cold took 16.4 minutes wall with six other
       ngspice runs on the machine, and ``ac_high`` at slow_cold with its
       five mismatch samples 6.8 minutes; in the CI run of e86f05c, on the
       schematic core with up to eight runs at once, they took 7.9 and 3.0
       minutes (file times of the run folders). The CI run of 7866f91 took
       48.4 minutes wall against 28.3 for e86f05c, and the three ``system``
       runs (16 minutes each) started 28 minutes in, since signoff takes the
       rows in the order of the locked limits, where the system rows come
       last. Three changes were made, each checked by hand at tt on the
       extracted core: ``system`` and ``thd_high`` now measure over one
       whole period of their 100 kHz sine instead of two (gain and THD
       within their rows, 10 us less of transient each); the calibration
       transient before each small-signal run uses reltol 1e-3 (code and DC
       levels within 2e-10 V of the 1e-4 run; one calibration run took 243 s
       against 286 s); and the bench clock has 1 ns edges instead of 100 ps
       (the same run, 264 s against 286 s). ``system`` at
       slow_cold then took 8.5 minutes wall (``signoff sim``, six other
       ngspice runs on the machine). The CI runs of 3fa1e3a and a41dde7 took
       32.0 and 32.5 minutes wall on 8 cores. Fewer, wider fingers in the
       core's layout are not tried.
   * - The two outputs of each OTA of the extracted core differed by
       6.6% in capacitance: ``out1p`` 131.0 fF and ``out1n`` 122.6 fF
       (``signoff extract signoff/core.toml core``, the same for OTA2).
     - In the output row ``outp`` had the vdd track beside it and ``outn``
       did not, in the channel ``outp`` ran beside ``vbpc`` and ``outn``
       was the top track, and the Metal4 riser from the channel to the
       Miller capacitor was 27.8 um long for ``outp`` against 8.4 um for
       ``outn``. The ``outn`` riser also ran beside the ``ctail`` riser.
     - Each output track of the output row, of the second-stage NMOS row
       and of the channel now lies between like neighbours (vdd tracks,
       vss, bias tracks of about equal length), ``ctail`` rises between the
       two output risers, the Miller hook-ups moved so that the risers are
       17.2 and 13.7 um long, and the ``outn`` channel track starts 6 um
       further left to make up the rest. The extracted core then holds
       130.0 and 128.3 fF (1.3%), ``x1`` and ``x2`` 63.1 and 61.6 fF, and the
       coupling between the two outputs fell from 62.0 to 47.2 fF. In the
       run ``build/signoff/core_drawn`` (``signoff run signoff/core.toml``,
       extracted core) the least differential margin is 63.48 deg at tt,
       66.23 at slow_cold and 60.18 at fast_hot, against 63.39, 66.14 and
       60.12 before; the least common-mode margin is 60.56 deg at fast_hot
       against 59.05.
   * - The core redrawn for the quiet OTA misses ``pm_differential``:
       49.68 deg at slow_cold and 53.99 deg at fast_hot, with 58.02 deg at
       tt (run ``build/signoff/core_new``, extracted core). The schematic
       core reads 61.96 and 59.27 deg at the same corners (run
       ``build/signoff/stab_schematic``, ``signoff sim signoff/core.toml
       stability --schematic``).
     - The worst loop is OTA1's, differential, high range, code 63, whose
       crossover moves from 317 MHz (schematic) to 264 MHz (extracted), and
       OTA2 loses the same 12 deg. The larger devices spread the OTA over
       172 by 100 um, and the critical nodes carry long wiring: ``x1``
       94.0 fF against 63.1 fF before, the fold nodes ``f1`` and ``f2``
       197.5 and 184.8 fF (``signoff extract signoff/core.toml core``).
       The ``x1`` wire runs the length of the bottom NMOS row from the
       fold cascodes to the second-stage NMOS, and up 86 um to the PMOS
       cascodes at the far end of the load row.
     - The core was redrawn in 20 um PMOS fingers (CMFB diodes 15 um),
       449 MOS devices against 793, with the fold node on one band (input
       quad, sinks and fold cascodes on one base), the second-stage NMOS
       beside the fold cascodes, the PMOS cascodes right above them and the
       nulling resistors beside them. The wiring fell to 35.2 fF on ``x1``,
       124.2 and 120.4 fF on ``f1`` and ``f2``, 67.5 and 66.9 fF on
       ``out1p`` and ``out1n`` (the same for OTA2). The low range then
       read 64.9 deg at slow_cold, but the high range at fast_hot only
       54.2 deg (run ``build/signoff/stab_d4.1``), so ``xrza`` and ``xrzb``
       were lengthened from 4.1u to 4.4u. Run ``build/signoff/core_final``
       (extracted core) reads 59.0 deg at tt, 58.3 at slow_cold and 55.4
       at fast_hot. At 4.6u the low range fell to 53.6 deg at slow_cold.
   * - The redrawn core misses ``ota_gain``: 57.65 dB at fast_hot against
       60 (run ``build/signoff/ota_rz44``, extracted core), with 62.24 dB at
       tt against 67.18 before.
     - The CMFB diodes and the vbn and vbpc diodes (``xmb4``, ``xmb7``) in
       15 um fingers mirror sinks of 7.5 um fingers, and the width
       dependence of the model shifts the fold currents. On the schematic
       core at fast_hot the gain reads 60.65 dB with all four in 7.5 um
       fingers, 59.09 dB with ``xmb4`` and ``xmb7`` alone and 59.96 dB with
       the CMFB diodes alone.
     - ``xmb4`` and ``xmb7`` are now two 7.5u/2u fingers each and the CMFB
       diodes 16 each, so every device of the sink mirror has the sinks'
       finger width. They are drawn on two rows under the sinks, the diodes
       ABAB over BABA, which makes the core 2 um taller and brings it to
       485 MOS devices. The cascode-gate diode ``xmb6`` is 1.75u wide
       instead of 1.5u. On the schematic core the worst gain over tt,
       slow_cold and fast_hot reads 61.59 dB at 1.75u (run
       ``build/signoff/ota_fingers_sch``), against 60.65, 60.42, 57.99 and
       57.55 dB at 1.5u, 2u, 1.25u and 2.5u (``signoff sim`` of the same
       bench, one run a width). The extracted core reads 61.59 dB at
       fast_hot, 10.08 nV/rtHz at tt and 114.6 MHz at least (run
       ``build/signoff/ota_fingers``), an OTA2 offset sigma of 0.443 mV
       over 30 samples at tt (0.366 mV for OTA1, run
       ``build/signoff/ota_fingers_mc``), and 59.0, 59.1 and 55.4 deg of
       differential margin at tt, slow_cold and fast_hot (run
       ``build/signoff/core_fingers``, ``signoff run signoff/core.toml``).
       The outputs carry 67.3 and 66.9 fF of wiring, ``x1`` 35.2 fF.
   * - With the gain restored, betony's ``stability`` misses
       ``pm_common_mode`` on the extracted core: 47.68 deg at fast_hot
       against 50, with 67.06 deg at slow_cold (run
       ``build/signoff/bstab_fingers``). The worst loop is OTA2's common
       mode, low range, crossing at 3.5 MHz.
     - The schematic core reads 53.0 deg for the same loop at 3.6 MHz (run
       ``build/signoff/stab_fingers_sch``, ``signoff sim signoff/core.toml
       stability --schematic``), as before the change. The earlier extracted
       core read 57.4 deg at 2.6 MHz (run ``build/signoff/core_final``),
       whose fold cascode near triode at fast_hot lowered the loop gain, so
       the extracted wiring costs about 5 deg of common-mode margin that
       the gain shortfall had hidden.
     - The wide CMFB pair puts about 1 pF of gate on ``scm``, and against
       it the 0.3 pF bypass capacitors made a lag, not a lead, in the
       common-mode loop. Hand runs of the stability bench on copies of its
       extracted netlist at fast_hot read 47.7, 51.7, 55.9 and 60.1 deg of
       common-mode margin with bypass plates of 14.1, 16, 18 and 20 um, and
       each step cost the differential margin about 0.4 deg, which the
       nulling resistor took back (55.59 deg at fast_hot and 56.81 at
       slow_cold with 18 um plates and 4.6u). The bypass plates are 18 um
       (about 0.5 pF) and the nulling resistors 4.6u (about 1.25 kOhm). In
       the drawn core (runs ``build/signoff/core`` and
       ``build/signoff/bstab_q2``, extracted core) the differential margin
       reads 59.26, 57.06 and 55.58 deg at tt, slow_cold and fast_hot, and
       the common-mode margin 54.02 deg at fast_hot and 68.87 at slow_cold.
   * - With every device of the sink mirror in 7.5 um fingers and the
       PMOS in 20 um fingers, the output common mode sat 12.3 to 20.2 mV
       under vcm over the corners (``ota``, extracted core and schematic
       alike), against -7.7 to -1.1 mV with 10 um PMOS fingers.
     - The PMOS source of the vbn diode (``xmb2``) sets the fixed sinks'
       share of the fold current, and the model's dependence on the finger
       split moves that current by several percent. With one 20u finger the
       CMFB sinks had to carry the difference, which unbalanced the CMFB
       pair. On the schematic core the common mode read -0.6 to +9.9 mV with
       2 x 10u, -4.9 to +5.6 mV with 2 x 9.5u, -9.3 to +1.4 mV with 2 x 9u,
       and -18.9 to -8.7 mV with one 17u finger (``ota`` at tt, slow_cold
       and fast_hot, one run each).
     - ``xmb2`` is two 9.5u/1u fingers. The extracted core reads -4.95 to
       +3.81 mV (run ``build/signoff/ota_q2``), with 61.72 dB of gain at
       worst, noise of 10.1 nV/rtHz at tt and 114.7 to 124.2 MHz.
   * - The 18 um bypass plates failed M5.b (Metal5 space 0.21 um) against
       the Miller capacitors' bottom plates, and once lowered by 0.7 um
       they shorted ``senp`` and ``senn`` through ``scm`` in LVS.
     - The plates' Metal5 reached within 0.2 um of the Miller column, and
       the lowered bottom plate met the Metal5 pad of each top-plate hook.
     - The plates sit 0.7 um lower and each top-plate hook starts 0.7 um
       lower too, so its pad ends 0.25 um under the bottom plate. DRC,
       LVS and the own rules pass (run ``build/signoff/core``).

7. Model, logic and flow
========================

The figures below come from single-bench runs (``signoff sim``) at tt, or
from runs of the benches' scripts in copied folders, except where a row
names a make target.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first OpenROAD flow of ``cal_logic`` stopped in clock-tree
       synthesis with RSZ-0060 (buffer limit) after inserting 102 hold
       buffers against a -4.9 ns hold violation.
     - Yosys rebuilt the clock gate's latch with asynchronous set as a plain
       latch enabled by NAND(``rst_n``, ``clk``), so ``rst_n`` became a
       clock-gating enable with its 5 ns input delay.
     - The clock gate is the kit's ``sg13g2_dllr_1`` (cleared by ``rst_n``,
       open while ``clk`` is low) and ``sg13g2_and2_1``, instantiated when
       ``BETONY_CELLS`` is defined for synthesis; simulation keeps the
       behavioural latch. ``rst_n`` is a false path in the SDC, since the
       release synchroniser holds the sequencer for two cycles. The flow
       then closed with 8.2 ns of setup and 0.09 ns of hold slack and no
       routing violation.
   * - The model bench's block run read 0 V on the supply.
     - The block deck took ``sources.inc`` for the code levels, and with it
       the ADC capacitors on ``outp`` and ``outn``, which floated with no
       filter. The operating point failed and ngspice fell back to its
       transient one, at zero supply.
     - The code-level subcircuit is now ``benches/codebits.inc``, included by
       ``sources.inc`` and by the block deck, which has its own supply.
   * - The first calibration trace for the datasheet's plot
       (``make datasheet-plots``) stopped with "no such vector as
       v(cal_error)".
     - The trace deck's ``save`` line left out ``cal_error``, which
       ``readcode.inc`` measures.
     - ``cal_error`` is saved; the trace then ran at tt and read code 31.
   * - Icarus refused the model's node-equation task ("Subroutine ports
       with unpacked dimensions are not yet supported").
     - Icarus 13 passes no unpacked arrays through task ports.
     - The matrices are module variables, written by the task.
   * - In the logic bench, ``$isunknown`` on the concatenated outputs read 1
       at every sample while each bit printed as 0 or 1.
     - Icarus 13 with hierarchical and forced nets in the concatenation.
     - The XOR reduction of the outputs is compared with ``1'bx``.
   * - The logic bench flagged ``cal_error`` as clear outside the bank at
       an RC of 1.3249, where the logic found codes 1 to 3.
     - The bench's threshold search used a negative continuous code to mean
       "trim bits", so every trial below code 0 ramped at the held code 32
       and the search ran to its lower end.
     - The model has a separate ``trim_continuous`` flag for the bench's
       continuous code.
   * - The circuit fault first planted for ``core.toml``'s stability bench,
       a 40 pF wire load on ``outp`` (pF typed for fF), left
       ``pm_differential`` at 65.7 deg at tt; a second, R3 not crossed, at
       63.4 deg.
     - Each margin is taken at its OTA's own crossover (20 to 206 MHz in
       that run),
       which the core sets, and ``core.toml`` simulates the core from its
       layout. The heavy load lowered OTA2's crossover to 58 MHz and raised
       its margin to 85.9 deg, and the uncrossed loop acts near 1 MHz.
     - None for that bench. A slip of the comparator's preamplifier pair
       (3.2 um for 32 um) aimed at the offset bench stopped 2 of 30 tt
       samples with "timestep too small", which is no catch. The second
       circuit fault copies R4's values into the negative-side R1
       (``tests/faults/r1_copied.patch``): the model bench reads a corner
       error of 14.7% and a Q error of 18.0% at tt. A third circuit fault
       is planted where the stability bench sees it, in the drawn core:
       each Miller capacitor drawn as one cmim unit where it needs two
       (``tests/faults/miller_single_unit.patch``, ``core.toml``) gave
       ``pm_differential`` 42.5 deg at tt (``signoff sim`` of the
       stability bench on a patched copy).
   * - The reversed trim bus of one C1 bank
       (``tests/faults/c1_bus_reversed.patch``) moved the model bench's
       corner error to only 1.2%.
     - The pole frequency (-6.4%) and Q (+7.9%) move in opposite senses and
       cancel in the -3 dB corner, the case of design review finding 17.
     - The fault is aimed at ``model_pole_frequency``, which reads 6.5%.
   * - The model calibrates to code 32 at tt where the transistors find 31,
       and its calibrated corner sits 1.3 to 2.1% under 1 MHz over the bank
       (``make calibration-sweep``), against 0.5% under for the transistors
       at tt.
     - The model's tap and threshold ratios and the comparator lag are
       design estimates (a nodal solution of the loaded ladder, and the
       3.3 mV trip move), not block-bench figures. The model bench's rows
       do not use the calibration path.
     - Not mended. Listed in ``signoff/pending`` as ``model_calibration``.
   * - The logic bench's check that ``code_in`` is held off while
       calibrating could not fail.
     - It compared ``code`` with the model's trim input, which is the same
       net.
     - The bench now changes ``code_in`` (45 to 18) and ``code_load`` in the
       middle of a cycle of the calibration and checks that ``code`` holds.
       On a copy whose ``cal_logic`` gave ``code_in`` to ``code`` under
       ``code_load`` while calibrating, the check failed at each of the six
       pin cycles on the RTL and on the gates (``signoff sim`` of the logic
       bench); on the product it passes, with 515 checks on each netlist.
   * - With the bank's fixed part three codes higher, ``logic_checks`` read
       4806 against its floor of 4828, with no failure.
     - The RC sweep placed its plants at fixed capacitance scales, so one of
       them left the band of threshold codes 2 to 61 that is calibrated
       again with noise (63 noisy calibrations against 64).
     - The sweep runs from 0.74 to 1.46 times the scale at which the
       plant's threshold sits at mid-bank, so it follows the bank, and over
       31 points, because the code step is now a smaller share of the bank
       and the sweep spans some 83 codes against 81: 64 noisy calibrations
       and 4902 checks, the floor raised to that count (``logic`` at tt).
       On patched copies the upper check at k + 1 read 7.81% against 5%
       and the trial bit shift 162 failures.
   * - With the bank's fixed part at 7980 fF in the model, ``logic_checks``
       read 4900 against its floor of 4902, with no failure.
     - A sweep over a fixed span of capacitance scale covers more codes as
       the fixed part grows, and one more plant lay below code 0, where
       the search has no lower check ramp and one sample check fewer.
     - The plants sit at equal steps of threshold code from 74 down to -8,
       so the count no longer follows the fixed part: 2483 checks on the
       RTL with 7812 and with 7980 fF (hand runs of the RTL bench), and
       4966 on both netlists with 67 noisy calibrations (``logic``), the
       floor raised to that count. On patched copies the upper check at
       k + 1 read 8.96% against 5% and the trial bit shift 96 failures.

8. Logic bench checks
=====================

Slips were planted one at a time in copies of ``rtl/cal_logic.sv``, and the
logic bench was run on each copy (``signoff sim`` of the ``logic`` bench at
tt, model plant, RTL and gates). Failure counts are given for each netlist,
which agree except where noted. The testbench row comes from ``make
test-logic`` on a patched copy.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``make test-logic`` exited 0 when checks failed.
     - ``tb/cal_logic_tb.sv`` ended with ``$finish(0)``. Icarus 13's vvp
       also exits 0 after ``$finish(1)``.
     - The testbench ends in ``$fatal`` when a check failed. With the
       shifted trial bit (``tests/faults/trial_bit_shift.patch``) it printed
       "409 passed, 18 failed", vvp exited 1 and make stopped.
   * - With bit 0 of the kept register left out of the reset
       (``kept[5:1] <= '0``), the logic bench failed at one point only
       (``cal_error`` clear at an RC of 1.3609, -3.6 mV).
     - A code was accepted within one of the plant's threshold code, while
       ``cal_logic`` returns the floor of that code exactly, so the codes
       that the stale bit moved by one still passed.
     - The code must equal the floor of the threshold code, limited to 0
       to 63, and ``cal_error`` must be set exactly when the code is 0 or
       63. A threshold within 0.02 code of an integer n accepts n - 1 or n
       (4 of the 122 judged calibrations; the bisection resolves 0.011
       code). On the copy the bench printed 43 failures: 30 codes one off,
       11 ``cal_error`` flags and 2 noisy codes.
   * - A clock gate that never stopped after calibration passed.
     - Once calibration ends, the sequencer holds still, so a running
       clock changes no output that the bench watched.
     - After every calibration the bench counts the gated clock's edges for
       eight cycles and checks ``cal``, ``reset``, ``sample`` and
       ``strobe`` low. With the stop latch's input tied to 0 (both the
       behavioural latch and ``sg13g2_dllr_1``), it printed 126 failures,
       one for each finished calibration.
   * - A ``sample`` pulse at the strobe (``next_sample = next_reset ||
       next_strobe``) passed.
     - The model leaves ``sample`` unused, and no check looked at it during
       a ramp.
     - At each strobe of the logic, the 22 cycles of ``sample`` that end
       with the decision cycle must read high for the four reset cycles and
       low after them. The copy gave 1493 failures, one for each strobe.
       A first copy that read ``next_strobe`` ahead of its assignment
       pulsed ``sample`` one cycle late on the RTL only (1013 failures on
       the RTL, 1493 on the gates); both were caught.
   * - The upper check ramp at k + 1 instead of k + 2 passed.
     - With a noiseless comparator, k + 1 lies above the threshold whenever
       k is its floor, so no case of the bench could see the difference.
     - The 64 sweep plants with threshold codes of 2 to 61 are calibrated a
       second time with a seeded normal draw of 0.76 mV sigma added to the
       comparator's offset at every decision. The share of these runs that
       set ``cal_error`` is printed as ``noisy_error_pct`` and held to 5% by
       the row ``logic_noisy_error``. The product reads 0%, the copy 15.62%
       (10 of 64). This slip is the planted fault
       ``tests/faults/upper_check_next_code.patch``.
   * - A bench that ran fewer checks would still pass.
     - The check count had no floor.
     - The row ``logic_checks`` holds ``checks`` (both netlists together)
       to at least 4828, the product's count. The count follows the strobes
       and finished calibrations, so the shifted trial bit also falls under
       it (4824).

9. Fourth-order mode
====================

The figures below come from single-bench runs (``signoff sim``) at tt on
the extracted core, or from hand runs of the same decks in copied folders.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The copy of the locked limits after their rows were reordered left
       the old file in place, and ``signoff lock`` failed.
     - rsync's quick check compares size and time only, and the reordered
       file had the same size and a time within the same second.
     - The copy is made with ``rsync -rlc`` (checksums), after which
       ``signoff lock`` passed.
   * - The first ``stability4`` bench, a plain deck of 192 AC sweeps, wrote
       17 probe files in 6 minutes at tt; the whole bench would have taken
       some 85 CPU-minutes a corner.
     - Every AC sweep solves its operating point again. On betony4 direct
       iteration fails, and the 1000 iterations that the configuration's
       ``itl1`` allows for the transients came before 13 s of gmin
       stepping, about 30 s a sweep.
     - ``benches/stability4.py`` (now ``held_stability.py``, shared with
       betony's stability bench) solves each case's operating point once,
       saves it with ``wrnodev`` and gives it to the probe run as a
       nodeset, so a sweep takes about 1.5 s. With one nodeset a range,
       the sweeps after a change of trim or Q code took 17 s each again,
       because the trim plates and the unselected R1 branches start far
       from their new levels, so every case has its own.
   * - The probe files of the shared probe include were all named
       ``loop_0_...``.
     - ``set stem = {$hi}_{$code}_{$ota}`` in an ngspice control block keeps
       only the first word.
     - The value is quoted, ``set stem = "{$hi}_{$code}_{$ota}"``. The
       betony stability margins then matched the earlier run to the last
       digit.
   * - The per-block noise split of the first ``betony4`` run added up to
       137 uVrms against an output total of 112.3.
     - The integrated noise that ngspice gives each device is wrong for the
       kit's compiled models: in a hand run one MOS read 1.8e5 V. Their
       noise densities do add up to the output density.
     - The bench writes the densities and ``benches/betony4_post.py``
       integrates each block's own, after checking that the blocks add up
       to the output density within 1% at every frequency and that the
       output's integral matches ngspice's total within 1%.
   * - The same run stopped with "no such plot named noise2".
     - ngspice numbers its plots across analyses, so after ten AC sweeps
       the noise plots were not noise1 and noise2.
     - The integrated plot is taken as the current one after the analysis
       and the densities as the one before it.
   * - A first dominant-pair fit with two extra poles moved the fitted Q of
       a section by up to 0.4% with the fit span.
     - Each section's response holds a right-half-plane zero near 70 MHz.
     - ``measure/dominant.py`` fits 1/H as a cubic up to three times the
       -90 deg point, which agrees within 0.06% with a fit that carries the
       zero. One round of predistortion with an earlier fit left Q 0.04 to
       0.07% low, so a second round set every branch from the product fit.
   * - The dominant-pair fit first rejected an ideal section and the model
       bench's responses as unstable.
     - The s^3 coefficient came out at the size of rounding, and for the
       model's bilinear integrators at -3.5e-6 to -1.4e-5 of the s^2 term,
       of either sign.
     - An s^3 term under 1e-4 of the s^2 term is taken as no extra pole.
   * - One betony4 calibration transient took 10.5 CPU-minutes at tt and 20
       at slow_cold, against the 4 to 8 of the plan.
     - Twice the circuit of betony, with the same clocked transient.
     - None in the circuit. The ``betony4`` bench runs one calibration per
       corner and sample, its planted fault aims at a row at tt alone, and
       its time limits are 60 minutes.
   * - After the network split, betony's mismatch row read 0.9897 MHz at
       worst, over 0.9897 to 1.0087 MHz, in the CI run of 8756e6b, against
       0.9905 over 0.9905 to 1.0084 in that of c9b274d. Every other figure of
       the README's results table matched the earlier run to the digits
       given there.
     - With a fixed seed, ngspice draws the kit's mismatch values in the
       order of the devices in the expanded netlist, and the split moved the
       network's devices into the section and front-end subcircuits. In a
       hand run of two sg13_lv_nmos devices (1 and 2 um wide, mos_tt_mismatch,
       seed 1, 0.6 V on gate and drain), swapping their two lines changed
       both drain currents: 16.38 and 43.66 uA, then 19.28 and 39.26 uA,
       against 18.37 and 42.22 uA without mismatch.
     - None in the circuit: each seed now draws a different die of the same
       circuit. All 15 samples lie within the row and within 2% of 1 MHz.
   * - betony4's Butterworth corner sat 1.7% above 1 MHz at tt (1.0166
       MHz) and 3.0% above at slow_cold (1.0304 MHz) in the CI run of
       8756e6b, at the codes where betony reads 0.9948 and 1.0081 MHz, and
       its sections' pole frequencies reached +3.34% against a limit of 4%.
       Its three mismatch samples at tt moved the corner by -1.6 to +0.8%,
       so at slow_cold some dies would fall outside 4%.
     - The code sets R2 C in proportion to the ladder's ratio of ramp drive
       to threshold, which was set for betony's -3 dB corner. betony's R1 is
       not predistorted: at its calibrated code its dominant pair has Q
       0.692 and lies at 1.018 MHz, and its -3 dB corner 2.3% below that.
       betony4's predistorted R1 puts each dominant Q on its code's value,
       so its corner lies at the pairs' pole frequency.
     - ``calresistor``: two rppd shunts across the ladder units between the
       drive and threshold taps raise the drive against the threshold in
       betony4 alone; the front end brings the threshold taps out for them.
       Two first tries lowered that ratio and moved the corner up instead:
       345 ohm in series with each R2 (code 28, 1.0426 MHz at tt) and 52.3
       kOhm across the middle units (stopped at code 28), both in
       ``signoff sim`` of the betony4 bench at tt. Shunts of 26.4 kOhm, a
       rise of 2.2%, put the corner where betony's lies (CI run of 18168e8:
       code 33 and 1.0012 MHz at tt, code 61 and 0.9934 MHz at fast_hot),
       but left the fast_hot code one code under 63, where cal_error is set,
       against about 1.3 codes of mismatch sigma there. The shunts are now
       58.4 kOhm, a rise of 1.0%, which leaves the slow_cold corner and the
       fast_hot code about the same margin in sigmas. In the CI run of
       7c5644a the codes were 32, 10 and 59 at tt, slow_cold and fast_hot,
       and the corner 1.0087, 1.0202 and 1.0068 MHz.
   * - In the CI run of 18168e8 the betony4 bench failed at slow_cold: the
       operating point of the high range at Q code 10 fell back to a
       transient op, which the bench counts as a failed small-signal run.
     - With code 12 and the options of ``hold.inc`` (pivrel 1e-2, gmin
       stepped by 3), dynamic and true gmin stepping and source stepping
       all failed for that case; codes 11 and 13 passed, and so did code 12
       with pivrel 1e-3 or 1 pS from every node to ground (hand runs of a
       copy of that run's small-signal deck). The transient op gave vcm
       near 0 V, not a usable point.
     - ``betony4_ac.inc`` sets ``rshunt=1e12``. With it, the whole
       small-signal deck at slow_cold converged at codes 10 to 13, and at
       tt, code 33, every response moved by 1.1e-5 of its value at most and
       the noise stayed at 112.04 uVrms.
   * - In the CI run of 7c5644a ``stability4`` failed at slow_cold: the
       operating point of the low range, Q code 00, code 32 fell back to a
       transient op. The same case had passed with the tap shunts at 26.4
       kOhm, and the shunts carry no current with cal = 0.
     - As in the betony4 bench, the solver's search for this circuit's
       operating point at slow_cold is marginal: a change of a resistor that
       carries no current there was enough to make it fail.
     - ``stability4_op.inc`` finds each operating point with 1 pS from
       every node, and each probe run starts from it as a nodeset and solves
       its own without the 1 pS. In a hand run of a copy of that run's
       decks, the operating point converged in 15 s and the probe run wrote
       its 16 loop files. ``signoff run signoff/betony4.toml`` on a clean
       clone of 1dfa9d2 then read every stability4 case at every corner,
       with the slow_cold margins of the CI run of 8756e6b to the digits
       printed, and every other figure as in the CI run of 7c5644a.
   * - With the OTA of 119 MHz each section's dominant-pair Q read +0.17 to
       +0.61% over its code's value at tt, and the Butterworth corner 1.0117
       MHz at code 32, against betony's 0.9974 MHz at code 30 (``betony4``
       bench, schematic core).
     - The lower bandwidth lifts the dominant pair's Q more, most at Q
       1.3066, and the corner follows both sections' Q. The tap shunts were
       set for the earlier OTA.
     - Each R1 branch was divided by one plus its Q error, after which
       every section's Q lay within 0.05% of its code's value in both
       ranges at tt. The shunts are 31.9 kOhm, a rise of 1.8%, one code
       step more than the 1.0% of 58.4 kOhm, which read code 33 and 1.0002
       MHz at tt, 1.0090 MHz at slow_cold, 1.0020 MHz at fast_hot and
       1.0048 MHz at ss_bcs_cold, the worst Q error -0.80% at ss_bcs_cold and
       +0.68% at ff_wcs_hot.
   * - With the quiet OTA, ``pm4_differential`` read 45.3 deg at slow_cold
       against 55: section A's OTA2 in the high range, crossing at
       370.7 MHz (CI run of fa0c971, extracted core).
     - Section A's OTA2 drives only section B's input resistors, while
       section B's drives the ADC's 2 pF. With that light load and the
       longer nulling resistor (4.6u) its in-place gain stays above unity
       to a second crossing, as the OTA bench shows for a resistive load.
     - Each of section A's outputs carries one 1 pF cmim unit
       (``cells/biquad4.sp``, and the composition of ``stability4``).
       In the CI run of aa1ef6c ``stability4`` reads 59.2, 57.9 and 55.5
       deg at tt, slow_cold and fast_hot. With 2 pF a side the low range
       fell to 52.6 deg at fast_hot and with 1.5 pF to 54.7 deg
       (``signoff sim`` of stability4 on copies that also held a vcm string
       of half its resistance, section 4, extracted core).

10. Fourth-order checks shown to fail
=====================================

Each slip below was made in a fresh clone of the sources, and the tests
that read the changed file were run on it with ``python3 -m pytest``
(``gain_at`` on the sources of 8756e6b, ``block_of`` on those of 18168e8,
the rest on 6bbaf64). The planted fault of ``signoff/betony4.toml`` is run
by ``signoff run`` itself; its result is given in the README.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Slip
     - Result
   * - The dominant pair's Q doubled in ``measure/dominant.py``.
     - 36 of 60 tests of ``test_dominant.py`` and ``test_betony4_post.py``
       failed.
   * - The s^3 term never dropped as no extra pole (``NO_POLE_SHARE = 0``).
     - 5 of 50 tests of ``test_dominant.py`` failed.
   * - The sign of the Q error inverted in ``benches/betony4_post.py``.
     - 2 of 10 tests of ``test_betony4_post.py`` failed.
   * - The stop-band gain read at 5 times the corner instead of 10.
     - 1 of 10 tests of ``test_betony4_post.py`` failed.
   * - ``gain_at`` without its check that the frequency lies in the sweep.
     - 1 of 31 tests of ``test_measure.py`` failed.
   * - ``gain_at`` interpolating in frequency instead of log frequency.
     - No test failed at first: the sweep of 40 points a decade hid the
       difference. A test on five points a decade was added, and the slip
       then failed 1 of 32 tests.
   * - ``benches/stability_post.py`` run by hand with the options of
       stability4 on an empty folder, as for a bench whose probe runs wrote
       nothing.
     - It exited 1 with one line for each of the 96 missing cases and
       printed no figure. A missing case counts as a failure on its own, so
       one missing probe file is enough.
   * - ``stability4.py``'s nodeset (now in ``held_stability.py``) called by
       hand on an empty folder, as for a case whose operating point was not
       saved.
     - It raised ``BenchError`` ("the operating point of case 1_0_0 was not
       saved"), which the bench turns into exit 1.
   * - ``block_of`` in ``benches/betony4_post.py`` without the calibration
       tap shunts among the shared blocks (``SHARED = ("xfront",)``).
     - 1 of 11 tests of ``test_betony4_post.py`` failed.

11. Sign-off time
=================

The figures below come from single-bench runs (``signoff sim``, one core
each, extracted core) or from hand runs of copied run folders with ``rusage
all``, as each row says. Times were taken with other runs on the machine, so
they are good to some 10%.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A calibration transient of betony took 2.7 CPU-minutes at tt (14971
       accepted time points in 12 us, 163 s in a hand run of ac_high's first
       run), and CI on 8 cores took 59 minutes, most of it in 34 such
       transients.
     - The clock: a PULSE source sets a permanent breakpoint at each corner
       of its edges, and after each one ngspice restarts at a tenth of the
       last step and doubles it back. That gave 21 time points in a clock
       cycle in which nothing else moves (0.1, 0.3, 0.7 and 1.0 ns on the
       edge, then 1.08 to 10 ns). The maximum step, trtol and itl4 left the
       count unchanged to the point.
     - The bench clock is XSPICE's square source (``benches/pins.inc``),
       which sets temporary breakpoints, after which only the integration
       order is cut: 8 points a quiet cycle. With the change below, the
       hand run took 7325 points and 31565 iterations against 44233, with
       the same code (31), check levels within 0.1 uV and every integration
       window 320 ns to the picosecond. The ramps now take half the time
       points, at the comparator's decisions and the reset of C2. In
       ``signoff sim`` the ac_high run took 145 s at tt against 184 s, and
       read the same corner (994.82 kHz), as did slow_cold and fast_hot.
   * - With the square clock, betony4's ``thd4`` run stopped at 561 ns on a
       step too small (tt), and with 1 ns co-simulation ticks the
       ``system`` run stopped at 6.053 us and the ``betony4`` calibration at
       553 ns (both slow_cold), each as the calibration started, with every
       rppd past its vmax. Every other run at 10 ns ticks passed, and so
       did every run with the PULSE clock (CI at 10 ns ticks, one
       calibration run at 1 ns).
     - d_cosim posts an output directly only if it lies within its output
       delay (1 ns) of ngspice's time. Icarus rounds time down to its tick,
       so an output of the logic could lie up to a tick earlier, and d_cosim
       then cut the analog step back with a temporary breakpoint. The
       square source uses the same temporary breakpoints for its edges, and
       where the two met, the step fell to 1e-20 s. The PULSE clock's
       breakpoints are permanent ones, which is why the first cut never met
       this.
     - ``rtl/cal_logic_cosim.sv`` ticks at 1 ns and ``cells/logic.sp`` gives
       d_cosim a 2 ns output delay, longer than a tick, so every output is
       posted directly. In hand runs of the failing ``system`` deck to
       6.4 us, a 2 ns delay at 1 ns ticks and a 10 ns delay at 10 ns ticks
       both passed, and the 1 ns delay at 1 ns ticks failed again. No log of
       the CI run of d101f0f holds a time reversal or a d_cosim warning of
       an output in the past (searched with grep).
   * - The ``offset`` bench took 17.6 CPU-minutes (30 samples at tt and one
       run at slow_cold, 35 transients each, ``signoff sim`` on two cores).
     - Every sample ran the two common-mode searches, whose row is judged
       at slow_cold alone, and every search bisected to 2 uV on 100 ns
       trials with a 100 ps maximum step.
     - ``offset.sp`` holds the trip search alone and ``offset_shift.sp``
       the common-mode searches; both include the same fixture and
       bisection. Each search stops at an interval of 16 uV, since the trip
       itself moves within some 8 uV with the time step (tt sample 13,
       schematic, 244.9 to 253.2 uV for maximum steps of 50 ps to 1 ns).
       Trials last 40 ns with a 1 ns maximum step, and the operating point
       goes straight to gmin stepping. The bench took 1.3 CPU-minutes, with
       sigma 0.7621 mV against 0.7633 and a shift of 0.0293 mV against
       0.0278; 28 of 30 samples moved by less than the two resolutions
       allow, and samples 13 and 28 by 10.7 and 12.7 uV.
   * - With 250 ps steps, tt sample 1 read a trip of 343 uV against 456 uV.
     - The sampling-phase operating point left the comparator's output
       latch at its metastable point, from which only numerical noise
       tipped it before the strobe, late or not at all.
     - The latch starts cleared (``.ic`` in ``offset_fixture.inc``); a set
       start gave the same trips within 2 uV on tt samples 1 and 2. A trial
       whose latch is at no logic level before the strobe now counts as a
       failure.
   * - betony4's planted fault reran ``corner4_high_typical``, a calibration
       transient of both sections (10 to 11 CPU-minutes at tt), after every
       other run of the configuration had ended.
     - Only the calibrated bench printed the sections' Q.
     - ``betony4_held`` sweeps both sections at every Q code in the high
       range at code 32 held, with no calibration (1.2 CPU-minutes at tt),
       and row ``section_q_held`` judges it at tt. Its section files equalled
       the high-range ones of the calibrated bench, which found code 32 at
       tt. On a patched copy the row read +30.64% at code 01 and -23.47% at
       code 10.
   * - The supply runs simulated 18 us, 5 us of it after the figures had
       settled.
     - The windows sat 2 to 4 us after calibration and the range change.
     - ``idd.inc`` averages 10 to 11 us and, with the range changed at
       11 us, 12 to 13 us, and stops at 13 us. At tt these averages matched
       the old windows within 0.002% (hand run of ``idd.sp``).
   * - betony's ``stability`` bench took 3.7 CPU-minutes at tt and 5.8 at
       slow_cold with its codes held and no calibration (``signoff sim`` on
       three cores), and CI runs it nine times: three corners in betony,
       three in the core's configuration and three in the core's planted
       fault.
     - Every one of its 48 AC sweeps solved the operating point again, each
       after a failed direct attempt of ``itl1`` (1000) iterations.
     - ``benches/held_stability.py``, the driver that ``stability4`` used,
       now serves all three configurations: each case's operating point is
       solved once in its own run and handed to the probe run as a nodeset,
       and the sweeps start at 100 kHz, where the least loop gain is 43.4
       dB (fast_hot). The runs took 1.1, 1.3 and 1.1 CPU-minutes at tt,
       slow_cold and fast_hot. Every margin matched the plain deck's within
       0.018 deg; with the sweep started on a point of the old 1 kHz sweep,
       the fast_hot margins matched to every printed digit, so the
       difference is the sweep points.
   * - CI ran the three configurations one after another, so cores sat
       idle while the last long runs of each configuration ended.
     - ``make signoff`` was a loop.
     - The configurations run side by side, betony and betony4 on four
       cores each and the core on one (``SHARES`` in the Makefile).
   * - The quiet OTA, drawn in 10 um PMOS and 5 to 7.5 um NMOS fingers,
       gave an extracted core of about twice the old 419 MOS devices.
     - The extracted netlist holds one device for each drawn finger, and
       device evaluation is most of a transient's time. A copy of
       ac_high's calibration run at fast_hot, cut to 3 us, took 20.3 s with
       the old core and 32.5 s with each of its fingers split in two (hand
       runs of a copied run folder, one core each, side by side).
     - PMOS fingers of 20 um and NMOS fingers of 7.5 to 15 um, which keep the
       extracted core near its old device count.
   * - The clean-clone ``.ci/run`` of aa1ef6c took 37.3 minutes on 8
       cores, against 29.7 for the run of d101f0f.
     - betony's rows grew from 98.9 to 134.2 run-minutes: the ``ota`` bench
       takes 23.8 (33 runs of 0.6 to 0.8 minute, each sample running the
       whole deck of AC and noise runs on the extracted core), and the
       calibration transients last 13 us instead of 12 (section 4).
     - Not yet made: an operating-point bench of its own for the offset
       samples. Listed in ``signoff/pending`` (``ci_time``).
   * - The clean-clone ``.ci/run`` of 1c0bcbc took 55.6 minutes on 8 cores,
       with betony's rows at 194.8 run-minutes and betony4's at 124.8,
       against 134.2 and 103.1 in the run of aa1ef6c.
     - The machine: every bench ran longer, the ``ota`` bench too, which
       holds none of the changed cells (its 33 runs took 52.5 run-minutes
       against 23.8). Side by side on this machine, six ``signoff sim``
       runs at once, the sources of 5672571 and of 1c0bcbc took 530 and
       529 s for ``system`` at tt, 277 and 287 s for ``ac_high`` at tt and
       81 and 83 s for ``ota`` at tt.
     - None in the circuit. The run of 1d5ea45 on the same machine, with
       the same figures, took 43.9 minutes, with the ``ota`` samples at 0.7
       to 0.9 minute and ``system`` at 7.7 to 7.8. ``ci_time`` in
       ``signoff/pending`` gives both runs.

12. Sign-off checks shown to fail
=================================

Each check added with the changes of section 11 was run once on a patched
copy of the sources, each patch opening with a line that says it is a
deliberate test bug. The benches ran by ``signoff sim`` at the corner named
(extracted core, comparator schematic), the tests by ``python3 -m pytest``.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Slip
     - Result
   * - ``dec`` pulled to mid-supply through 100 ohm in the offset fixture.
     - ``offset`` at tt printed "10 trials ended without a logic level" and
       no figure.
   * - The trip window narrowed to +-0.2 mV (the tt trip is 0.48 mV).
     - ``offset`` at tt printed "1 searches ended at a window edge";
       ``comparator_offset`` read not measured with two samples.
   * - The shift window narrowed to +-0.2 mV with a common-mode step of
       100 mV.
     - ``offset_shift`` at slow_cold flagged the upward search, and
       ``comparator_cm_shift`` read not measured.
   * - The latch's start (``.ic``) removed.
     - ``offset`` at slow_cold printed "10 strobed a latch at no logic
       level"; tt sample 1 stopped on a step too small. tt nominal passed
       with the same figure, its operating point having put the latch at a
       logic level.
   * - Section B's Q pins swapped (``tests/faults/qb_bits_swapped.patch``).
     - ``section_q_held`` missed at tt, +30.64% at code 01 and -23.47% at
       code 10.
   * - ``betony4_post.py`` with its ``--range`` and ``--sections-only``
       options disabled in turn.
     - One of the five new tests of ``test_betony4_post.py`` failed each
       time.
   * - ``wrnodev`` removed from ``stability_op.inc``.
     - The core's ``stability`` at tt exited 1, "the operating point of case
       1_0 was not saved".
   * - The probe loop of ``stability_loops.inc`` cut to OTA1.
     - It exited 1, "12 of 24 cases gave no margin"; one probe file deleted
       by hand from a finished run gave "1 of 24".
   * - ``itl1=2`` with no stepping, so that the operating point falls back to
       a transient one.
     - It exited 1 on "Transient op started".
   * - The least loop gain at the sweep start read wrongly in
       ``stability_post.py``, two ways.
     - One test of ``test_stability_post.py`` failed each time.
   * - Each Miller capacitor drawn with two of its three cmim units
       (``tests/faults/miller_single_unit.patch``).
     - ``signoff run signoff/core.toml`` read 46.157 deg at fast_hot
       against 55 (run ``build/signoff/core_fingers``).
   * - Every fold sink and the diodes that it mirrors at L = 0.5u, W/L four
       times at the same current (schematic core).
     - ``ota`` at tt read 14.44 nV/rtHz against 12, and ``ota_noise`` missed.
   * - The AC sweep of ``benches/ota.sp`` started at 100 kHz, above the
       10 Hz point of the DC gain (schematic core).
     - ``ota`` at tt printed "a measure failed" with no figure and exited 1,
       and every row of the bench read not measured.
   * - Each Miller capacitor doubled, six 18u x 30u units a side (schematic
       core).
     - ``ota`` at tt read 60.41 MHz against at least 110, and
       ``ota_unity_gain`` missed.
