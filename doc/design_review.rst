.. ----------------------------------------------------------------------------
.. design_review.rst   design review of the betony-biquad plan
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The findings below come from a review of the plan held before design work,
which worked concrete cases at the worst corners, finding 12 from a second
reading of the plan, findings 13 to 17 from a review of the drawn core,
the model, the logic and the flow, and findings 18 to 22 from a review of
the fourth-order mode and the drawn network, finding 23 from the first
sign-off run of betony4, findings 24 to 31 from a review of the built
fourth-order mode, of the plan for quiet, matched OTAs and of the time of
CI, finding 32 from the pole Q of a sign-off run, and finding 33 from
stability runs without the output load. Each was fixed in the plan or in the design, and names the bench, test
or run that covers it. Findings 20, 22 and 25 belong to work not built yet,
and the crossings of finding 24 and the THD case of finding 26 have not
been run on the final core, so their cases stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A comparator with one pair at 0.6 V and one at 0.2 V cuts off at
       1.08 V, so the trip follows OTA2's output common mode (10 mV moves
       the corner 3 to 5%).
     - blocks
     - A switched-capacitor front end subtracts the threshold, so that the
       StrongARM decides a zero crossing with both gates near vcm.
     - ``offset_shift`` bench, figure ``offset_cm_shift_mv`` (common mode
       of OTA2's outputs moved by +-10 mV), row ``comparator_cm_shift`` at
       slow_cold, limit 1 mV.
   * - 2
     - Deselected trim units tied to vcm gave a common-mode path into vcm
       (11 to 40 deg of margin) and 4.7 pF of extra load.
     - blocks
     - A deselected unit's switched plate connects to its own output-side
       plate, so it holds no charge and loads nothing.
     - ``stability`` bench at codes 0, 63 and 32 held, both ranges, every
       corner (the calibrated code until the CI run of a2f704a).
   * - 3
     - The tail headroom used the tt Vsg. At ss and -40 C only 55 to 70 mV
       remain.
     - blocks
     - Headroom is budgeted at ss and -40 C with the input common mode
       50 mV high. The pair runs in weak inversion with its well on the tail.
     - ``headroom`` bench at slow_cold with the input common mode at
       vcm + 50 mV, both OTAs and both ranges.
   * - 4
     - The search keeps the largest code whose capacitance is too small, so
       the corner is always high by 0 to 1 LSB (up to 0.96%).
     - margin
     - A 42 fF rounding unit is in circuit while filtering and out during the
       trials, for a residual of +-0.5 LSB.
     - ``make calibration-sweep`` (``doc/calibration_sweep.rst``): the
       model calibrated by ``cal_logic`` over RC from 0.74 to 1.46 of
       nominal, both ranges. Inside the bank the residual moves within a
       band about one LSB wide around the model's own offset. The
       ``ac_high`` spread over corners on the extracted core.
   * - 5
     - A reset during calibration was deferred, so the state stayed unknown
       in Icarus and a corrupted code could be kept with ``cal_done`` = 1.
     - blocks
     - ``rst_n`` is asynchronous and unconditional, and each rising edge
       starts a full calibration.
     - ``logic`` bench (``tb/logic_bench.sv``, RTL and gate level): 25
       resets placed in the synchroniser, the settle count, each phase of
       the ramps and after the end, each followed by a full calibration;
       rows ``logic_bench`` and ``logic_reset``. Also ``tb/cal_logic_tb.sv``
       (``make test-logic``).
   * - 6
     - Range and ``code_load`` changes during calibration were held until
       the next reset, so the range pin could be ignored indefinitely.
     - blocks
     - During calibration both are read but not applied. Once it ends they
       apply at once.
     - ``logic`` bench cases that move both pins before, at six points
       during, and after calibration (row ``logic_bench``), and
       ``tb/cal_logic_tb.sv``.
   * - 7
     - With ``iref`` late, the first decisions see a dead OTA2 and the code
       ends 15.7% high with no flag. A clock gap does the same.
     - blocks
     - The power-up order is stated (vdd, vref, iref and clk valid before
       ``rst_n`` rises). Check ramps set ``cal_error`` when they disagree
       with the search.
     - ``logic`` bench cases with the model's bias off for 0, 2, 4, 6 and
       all 8 ramps (a dead plant must end with ``cal_error``),
       ``tb/cal_logic_tb.sv`` dead-then-live plant, and the recorded run
       ``make power-order`` (``benches/system_iref_late.sp``, ``iref`` 5 us
       late), whose result is in ``doc/notes.rst`` section 5.
   * - 8
     - The bank ran from -25.6% to +24.8% around code 32, and the fast
       passive corner at -40 C needs +25.0%, so the search clamps at 63.
     - margin
     - The bank is 7.56 pF plus 84 fF units (7.56 to 12.85 pF), so that tt
       calibrates near code 28 with codes to spare at both crossings.
     - Crossing runs outside CI (``make crossings``, ``doc/crossings.rst``):
       codes 8 to 59 over the six crossings, extracted core.
   * - 9
     - The corner budget left out OTA2's offset and R1 against R, and came
       to 5.5% worst case.
     - blocks
     - OTA2 offset sigma is held to 0.5 mV and R1/R matching to 0.15%
       sigma. The budget sums systematic terms in full and random terms at
       3 sigma in quadrature, 3.0% of 4%.
     - ``ac_high`` mismatch samples (row ``corner_high_mismatch``), and
       ``make mismatch`` (30 samples at tt and slow_cold on the extracted
       core, ``doc/mismatch.rst``). The model bench runs without mismatch
       and prints no OTA offset. OTA2's offset sigma from block runs,
       0.77 mV against 0.5 mV, is listed in ``signoff/pending``.
   * - 10
     - R1 was predistorted by 2% from a Q read at -90 deg, which leaves Q
       1.49% low at 250 MHz of OTA bandwidth.
     - blocks
     - R1 is predistorted for the lift of the dominant pole pair's Q, 1.56%
       in the high range, set from tt fits in place, and Q is that pair's
       Q (finding 32).
     - Row ``q_high`` at every corner, and ``tests/test_measure.py`` and
       ``tests/test_dominant.py`` on synthetic responses of known Q.
   * - 11
     - The OTA current left no room for the trim units' load at the slow
       corner.
     - margin
     - Removed by finding 2. The OTA budget is 1.5 mA (0.38 mA low range).
     - ``stability`` bench, rows ``supply_high`` and ``supply_low``.
   * - 12
     - The check ramps at k and k + 1 repeat two decisions of the search, so
       noise of about 0.3 mV rms sets ``cal_error`` on some 10% of correctly
       calibrated parts.
     - margin
     - The check ramps test k - 1 (must pass) and k + 2 (must fail), and a
       check code outside 0 to 63 is skipped.
     - ``tb/cal_logic_tb.sv`` plant with random decisions next to the
       threshold, which expects ``cal_error`` = 0, and the ``logic`` bench's
       calibrations with 0.76 mV of decision noise (row
       ``logic_noisy_error``, planted fault
       ``tests/faults/upper_check_next_code.patch``).
   * - 13
     - ``core.sp`` instantiated ``ota`` and ``bias`` without including them,
       so LVS had no subcircuits. The CMFB pair's bulk is on ``ctail``, not
       vdd. A configuration listing only ``core`` meets unknown network
       cells in its bench.
     - time
     - ``core.sp`` includes ``ota.sp`` and ``bias.sp``. The CMFB pair gets a
       tail-tied well of its own in the layout. ``signoff/core.toml`` lists
       the network's cells with ``layout = ""``.
     - ``signoff run signoff/core.toml`` (drc, lvs, pex, ``pm_differential``
       on the extracted core). ``core.toml`` takes the network's cells from
       its bench deck instead of listing them with ``layout = ""``, because
       signoff holds a row open while a cell of its bench has no layout.
   * - 14
     - cap_cmim lies between Metal5 and TopMetal1, so top plates are out of
       reach of Metal1 to Metal4 wiring, a Metal5 strap across an OTA shorts
       a bottom plate, and a strap beside a 31.6 um plate needs 0.6 um.
     - time
     - The MIMs sit in their own column per OTA, top plates on TopMetal1,
       bottom plates on Metal5, supplies clear of the column.
     - ``tests/test_own_rules.py`` (Metal5 strap beside a 31.6 um plate at
       0.3 um counts, at 0.7 um does not), and the drc and lvs checks of
       ``signoff/core.toml``.
   * - 15
     - The logic bench counted ``cal_error`` at the ends of the bank as a
       failure, and the gate-level reset test needs a netlist that no bench
       shares.
     - blocks
     - A pass is a code within one step of ideal for ideal codes 1 to 62
       less the offset's reach, with ``cal_error`` expected outside that
       band. The gate-level netlist is a build product.
     - ``logic`` bench: the code equal to the floor of the plant's own
       threshold code, limited to 0 to 63, and ``cal_error`` set exactly at
       codes 0 and 63. The bench synthesises its own gate-level netlist with
       Yosys on the kit's cells. Planted fault
       ``tests/faults/trial_bit_shift.patch``.
   * - 16
     - The stability bench runs a 12 us calibration transient before its 48
       AC sweeps, so a fault aimed at it costs some 18 CPU-minutes.
     - time
     - Circuit faults aim at ``core.toml``'s AC-only stability bench
       (codes 0, 63 and 32 held), about three CPU-minutes a corner on the
       extracted core when it was a plain deck (176 s for the three corners
       in parallel in the CI run of e86f05c), and under one minute since it
       solves each case's operating point once (``benches/held_stability.py``),
       or at the offset bench.
     - Two planted circuit faults aimed at ``core.toml``'s stability bench
       (a 40 pF output load, R3 not crossed) left ``pm_differential`` at
       65.7 and 63.4 deg at tt, and one aimed at the offset bench stopped
       two samples with no figure (Design notes, section 7). Those two
       circuit faults now aim at the ``model`` bench (about 45 s a corner),
       and the logic fault at the ``logic`` bench. A third circuit fault,
       each Miller capacitor of the drawn core drawn as one cmim unit
       (``tests/faults/miller_single_unit.patch``), is caught by
       ``core.toml``'s stability bench (42.5 deg at tt). CI wall time is
       given with each sign-off run in the README.
   * - 17
     - A single-pole OTA model moves the pole by -1.0% and Q by +1.0%
       against -3.5% and +3.4% on the transistors, and the two errors cancel
       in the -3 dB corner.
     - margin
     - The model bench also prints the pole-frequency and Q errors of the
       same fit, each with a project row, and the OTA's second pole, input
       capacitance and output impedance go into the model.
     - ``model`` bench, rows ``model_pole_frequency`` and ``model_pole_q``
       beside ``model_agreement``. With the OTAs' gain and bandwidth taken in
       place, a single-pole OTA already lands within 0.1% on f0 and 0.27% on
       Q at tt, and over the corners the second pole and input capacitance
       change Q by 0.33% at most (CI run of c9b274d). Planted fault ``tests/faults/c1_bus_reversed.patch``
       moves f0 by -6.4% and Q by +7.9% but the corner by only 1.2%, and is
       caught by ``model_pole_frequency``.
   * - 18
     - Cascade noise at the Butterworth code is about 110 uVrms with today's
       OTAs (18.1 nV/rtHz) with the high-Q section first, and 133 uVrms with
       it last, against 100. The OTAs give about 87 uVrms, which does not
       fall as C grows.
     - blocks
     - The main code is qa = 11, qb = 01, high Q first. The OTAs are to be
       cut to 14 nV/rtHz or less over the band; that is not built yet.
     - ``noise4`` row of the ``betony4`` bench at tt, with the split by block
       that the bench prints from the device noise densities. It reads
       112.2 uVrms at tt (CI run of 7c5644a, extracted core), of which the
       OTAs give 90.8 (flicker 82.1), so the row stands in
       ``signoff/pending`` with the quieter OTAs (``ota_noise``).
   * - 19
     - A plain second-order fit up to twice a section's corner reads a Q lift
       of +9.3% at Q 1.3066 where the dominant pole pair has +2.2%, so R1
       predistorted to it would sit 7.9% low.
     - blocks
     - A section's Q and f0 are those of its dominant pole pair, from a fit
       of 1/H with one extra real pole (``measure/dominant.py``). Each R1
       branch is predistorted for that pair from tt fits in place, and so
       is betony's R1, whose row ``q_high`` reads the same pair.
     - Tests in ``tests/test_dominant.py`` on synthetic sections with extra
       poles at 60 to 150 times f0, including the plain fit's miss at Q
       1.3066. Rows ``section_q`` and ``section_f0`` of the ``betony4``
       bench at every Q code, both ranges and every corner, from the
       calibrated code.
   * - 20
     - A drawn leaf cell has one extracted definition, so the parameterised
       ``resistor`` would make every R1 equal to R once drawn, a slip that
       LVS does not see.
     - blocks
     - Drawn resistors are fixed cells, one array per half-section holding
       R2, R3, R4 and the R1 branches, each ratio held by the array's own
       row. Until the network is drawn, R1 stays outside the ``section``
       cell (fixed in ``network``, programmable in ``qresistor``).
     - Not built yet. The resistor arrays and their ratio rows are listed in
       ``signoff/pending`` (``resistor_arrays``).
   * - 21
     - betony4 as separate calibrated benches at every corner would add some
       250 CPU-minutes to sign-off.
     - time
     - One calibrated command bench per corner, ``betony4``, prints every
       AC figure and the noise from one calibration. Mismatch samples run at
       tt only; THD, noise and supply at tt; stability is AC-only with held
       codes, from saved operating points.
     - CI wall time in the README: the CI run of 7c5644a took 65 minutes on
       8 cores, of which betony4's rows 19 minutes and its planted fault 12;
       the CI run of a2f704a 59 minutes, betony4's rows 17 and its fault 11.
       One betony4 calibration transient took 10.7 minutes at tt and 20.2
       at slow_cold on one core before the configuration was written.
   * - 22
     - The kit's Magic cap_cmim generator limits a side to 30 um and only
       warns beyond it, so the comparator's 48 um input capacitors and the
       ladder's 36.5 um decoupling capacitor would be drawn at 1.35 pF and
       fail LVS.
     - time
     - They are to be split into units of 30 um or less in the schematics
       before drawing, with the offset and start-up benches rerun.
     - Not built yet. Listed in ``signoff/pending`` (``capacitor_units``).
   * - 23
     - On betony's ladder ratio, betony4 calibrated to 1.0166 MHz at tt and
       1.0304 MHz at slow_cold (CI run of 8756e6b), 1% under the row's
       upper limit, with a mismatch spread of -1.6 to +0.8% at tt. The ratio
       was set for betony's -3 dB corner, which lies 2.3% under its
       dominant pair; betony4's predistorted R1 puts its corner on the pair.
     - blocks
     - betony's R1 is predistorted for its dominant pair as well (finding
       32), so both filters put the corner on the pairs' pole frequency and
       one ladder ratio, set by its two middle units, serves both.
     - Rows ``corner4_high``, ``corner4_high_mismatch``, ``corner4_low``,
       ``calibration4_error`` and ``section_f0`` of the ``betony4`` bench.
       In the CI run of 1c0bcbc betony4 finds betony's codes, 28, 7 and 56
       at tt, slow_cold and fast_hot, the corner is 1.0004, 1.0000 and
       0.9950 MHz, the three tt samples 0.9828 to 0.9916 MHz, and the
       sections' pole frequencies within -1.51 to +0.26%.
   * - 24
     - betony calibrates to code 59 at ss_bcs_cold, and betony4's ratio adds
       about 1.5 codes, so some 6% of betony4 parts there would end at 63
       with ``cal_error``. betony4 was never run at the crossings.
     - blocks
     - The bank's fixed part is 7980 fF, set so that both top cells
       calibrate within codes 5 to 58, with the spare code at the top.
       ``make crossings`` also runs betony4's calibrated bench and
       ``stability4`` at the six crossings.
     - On the extracted core betony calibrates from code 5 (ff_wcs_hot) to
       57 (ss_bcs_cold) over every corner and crossing, and betony4 to 5
       and 57 at those two crossings (``signoff sim``, design notes,
       section 4). In the CI run of 1c0bcbc betony finds 28, 7 and 56 at
       tt, slow_cold and fast_hot, with mismatch samples from 6 to 57. The
       whole of ``make crossings`` has not been run on the final core, so
       ``code_centring`` and ``betony4_crossings`` stay in
       ``signoff/pending``.
   * - 25
     - The stability benches rebuild the composition with probes instead of
       instantiating the shipped ``biquad`` and ``biquad4``, so a wiring
       slip in a top cell leaves every margin unchanged.
     - blocks
     - The benches are to instantiate the shipped cells, with probe points
       that the cells provide.
     - Not built yet. Listed in ``signoff/pending``
       (``stability_shipped``). The planted Q-pin fault of betony4 is
       caught on the shipped ``biquad4`` by row ``section_q_held``.
   * - 26
     - The loop selector in series with R2 sees 0.24 to 0.56 V near f0 at
       the Butterworth code, where its on-resistance reaches 748 ohm at
       slow_cold, while the words said that no switch sees signal swing;
       ``thd4`` at 100 kHz never exercises it.
     - docs
     - The README says that the R1 select gates see no swing and that the
       loop selector does. One THD case of betony4 with a 300 kHz tone at
       slow_cold (``sweeps/thd4_near_corner.toml``, part of ``make
       crossings``) exercises it.
     - README section 3. The case read -89.5 dBc at code 9 on the
       extracted core of the quiet OTA before its last changes (the sink
       mirror's finger widths, the 18 um CMFB bypass, the 4.6u nulling
       resistors and the two-finger vbn source), against -60. It has not been rerun on the final core, so
       ``thd4_near_corner`` stays in ``signoff/pending``.
   * - 27
     - After a change of qa or qb the code stays valid, but the datasheet
       called the Q pins static and said nothing of recalibration.
     - docs
     - The datasheet says that the Q pins may change at any time with no
       recalibration, and that a change during calibration has not been
       simulated.
     - Datasheet section 10.
   * - 28
     - Cutting the fold sinks' noise and offset needs the common-mode
       controlled sinks, and more gate area on vcmfb lowers its pole (about
       150 MHz now) and with it the common-mode margin.
     - blocks
     - The sinks are 2 um long with three times their old width (240 um2 a
       side), the CMFB diodes scale with them (16 fingers of 7.5u/2u each,
       200 uA), and the CMFB bypass capacitors are 0.5 pF, because the
       wide CMFB pair's gate against the old 0.3 pF made a lag in the
       common-mode loop (design notes, sections 1 and 6).
     - In the CI run of aa1ef6c (extracted core) ``ota`` reads 10.10
       nV/rtHz at tt and an OTA2 offset sigma of 0.460 mV over 30 samples,
       and ``pm_common_mode`` reads 54.0 deg at fast_hot (low range, OTA2)
       and 68.9 deg at slow_cold.
   * - 29
     - A sink at half the gm for the same current needs twice the
       saturation voltage, taken from the cascode under x1, and DC gain
       already misses 60 dB at fast_hot and at slow_cold with outputs at
       vcm + 0.2 V.
     - blocks
     - The second-stage NMOS is half as wide (x1 at its Vgs rises), the
       fold cascodes four times as wide, the cascode-gate diode 1.75u, and
       every device of the sink mirror is drawn in the sinks' finger width.
       The headroom bench prints the fold node (``fold_mv``) and x1
       (``x1_mv``) beside each tail.
     - ``ota_gain`` reads 61.72 dB at worst (fast_hot) in the CI run of
       aa1ef6c. At slow_cold in the low range the fold node sits at
       about 90 mV, under the sinks' Vdsat, as it did before the
       change (design notes, section 1); the gain there is 68.0 dB.
   * - 30
     - More pair current with the same sinks lets the cascodes cut off
       before the pair steers, lifts the unity-gain frequency out of 110 to
       250 MHz, and moves every figure fitted at today's bandwidth.
     - blocks
     - The pair keeps its 200 uA tail and the sinks carry 200 uA a side,
       so the sink current equals the tail, and the fixed sink (75 uA)
       stays under the PMOS load (100 uA). The Miller capacitor is 2.45 pF.
       R1 and the qresistor branches were refitted from tt runs of the new
       core, and the ladder ratio with them (design notes, sections 4 and
       9).
     - In the CI run of aa1ef6c ``ota_unity_gain`` (DC gain times the
       -3 dB frequency) reads 114.7 to 124.2 MHz over the corners, and in
       that of 1c0bcbc ``q_high`` reads 0.7061 to 0.7072.
   * - 31
     - CI took 59 minutes on 8 cores: the configurations ran one after
       another, betony's rows alone took some 194 CPU-minutes (28
       calibration transients, 30 offset bisections to 2 uV), and betony4
       held a chain of a 13 to 15-minute calibrated run and a 10-minute
       fault rerun on one core.
     - time
     - The bench clock sets temporary breakpoints, which halves the time
       points of a calibration transient; the offset samples bisect to
       16 uV and leave the common-mode searches to their own bench at
       slow_cold; betony's stability holds codes 0, 63 and 32 with no
       calibration, and it and ``stability4`` solve each case's operating
       point once; betony4's planted fault is caught by a held-code
       AC-only row; the supply runs end 5 us sooner; the three
       configurations run side by side on their own shares of the cores.
       No locked sample count was cut.
     - The whole ``.ci/run`` on a clean clone of d101f0f took 29.7 minutes
       on 8 cores: betony's rows 98.9 run-minutes and its faults 14.5,
       betony4's rows 98.9 and its fault 1.1, the core 11.0. The chain that
       set it is betony's rows on four cores (25.5 minutes) and then its
       faults (3.5); betony4's longest run took 10.9 minutes. With the
       quiet OTA the run of aa1ef6c took 37.3 minutes, over the target of
       35: betony's rows grew by the ``ota`` bench's 30 samples of its
       whole deck and by calibration runs 1 us longer. The runs of 1c0bcbc
       and 1d5ea45 took 55.6 and 43.9 minutes on a machine that ran the
       same benches more slowly (README section 4, ``ci_time`` in
       ``signoff/pending``).
   * - 32
     - betony's dominant pole pair had Q 0.689 at every corner, R1 being
       set for a plain fit that reads OTA phase lag as Q.
     - blocks
     - R1 set for the pair's lift, ladder ratio raised 2.5%.
     - Row ``q_high``, on the dominant pair.
   * - 33
     - OTA2's differential margin falls under 55 deg unloaded (slow_cold,
       high range) or with 2 pF not following the corner (fast_hot, low
       range).
     - docs
     - Datasheet and README state the load the margins need.
     - Datasheet sections 2, 4 and 10.
