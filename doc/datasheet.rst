.. ----------------------------------------------------------------------------
.. datasheet.rst   betony-biquad datasheet
.. ----------------------------------------------------------------------------

======================================================
betony-biquad: calibrated second-order low-pass filter
======================================================

1. Description
==============

betony-biquad is a fully differential second-order Butterworth low-pass filter
(Q = 0.707, DC gain 1) for the input of a SAR ADC. One range pin sets the
-3 dB corner to 1 MHz or 100 kHz. A start-up calibration trims both
integrating capacitors against the bench reference voltage and the bench
clock, so that the corner holds within 4% from 1.08 to 1.32 V and from -40 to
85 C. The IP is built on IHP SG13G2 with sg13_lv MOS devices, rppd resistors
and cap_cmim capacitors, and draws 2.88 mA in the high range at tt. A second top cell,
``betony4``, cascades two sections into a fourth-order filter with Q set by
pins (section 10).

The filter is a Tow-Thomas loop of a lossy integrator (OTA1, C1, R1) and a
lossless one (OTA2, C2). Crossed differential feedback through R3 takes the
place of the inverting third amplifier, and the output is taken from OTA2.
With C1 = C2 = C and R2 = R3 = R4 = R, the pole frequency is 1/(2 pi R C), the
pole Q is R1/R and the DC gain is R3/R4. Each OTA is a two-stage
Miller-compensated amplifier with a PMOS-input folded-cascode first stage and
resistive-sense common-mode feedback.

.. code-block:: text

                    +-------------------- R3, crossed ----------------------+
                    |                                                       |
    inp/inn --R4----+--[OTA1]--+--bp--[sel]--R2--+--[OTA2]--+---------------+--> outp/outn
                    |  C1+bank | R1              |  C2+bank | reset         |    2 pF each
                    +----------+                 +----------+               |
                                         ^ taps                             v
             vref --> ladder ------------+----- threshold taps -----> comparator (4 inputs)
             iref --> bias --> OTA1, OTA2                                   | decision
      clk, rst_n, range, code_in, code_load --> cal_logic <----------------+

During calibration the loop is opened and R2 is driven from two ladder taps
near vcm -+ 0.1 V, so that OTA2 ramps from reset for 16 clock cycles. A
four-input StrongARM comparator with a switched-capacitor front end decides
whether the ramp passed vcm +- 0.2 V, and a successive-approximation search
sets the 6-bit trim code of both banks.

2. Pins
=======

The pins of the top cell ``betony`` are listed below. Logic levels are vdd
and vss.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one supply for the analog blocks and the logic
   * - inp, inn
     - input
     - differential input at vcm +- 50 mV, 0.5 Vpp differential nominal
   * - outp, outn
     - output
     - low-pass output at vcm, drives the ADC's 2 pF per side; the phase
       margins need 2 pF per side of cap_cmim connected (section 4)
   * - vref
     - input
     - 0.80 V bench reference, sets vcm (0.40 V) and the calibration
   * - iref
     - input
     - 10 uA bench reference current into the bias block
   * - clk
     - input
     - 50 MHz bench clock
   * - rst_n
     - input
     - asynchronous active-low reset; calibration starts when it rises
   * - range
     - input
     - 1 selects 1 MHz, 0 selects 100 kHz; applied whenever no calibration runs
   * - code_in[5:0], code_load
     - input
     - while code_load is 1 and no calibration runs, code_in replaces the
       calibrated code
   * - code[5:0]
     - output
     - trim code in use
   * - cal_done
     - output
     - calibration finished since the last reset
   * - cal_error
     - output
     - the search ended at code 0 or 63, or a check ramp disagreed with it

3. Ranges
=========

The range pin switches every resistor between R and 10 R with transmission
gates on the virtual-ground side, and cuts the OTA bias by 4. The code found
in the high range serves both ranges, so the low-range resistors sit 2% above
ten times their high-range values. The element values per side are given
below.

.. list-table::
   :header-rows: 1

   * - Element
     - High range
     - Low range
   * - Corner
     - 1.00 MHz
     - 100 kHz
   * - R2, R3, R4
     - 15.12 kOhm
     - 154.3 kOhm
   * - R1 (0.7071 R less the OTAs' lift of the dominant pair's Q)
     - 10.527 kOhm
     - 108.50 kOhm
   * - C1, C2
     - 7.980 pF + code x 84 fF, plus 42 fF while filtering
     - same
   * - OTA current, each
     - 1.5 mA
     - 0.38 mA

4. Electrical characteristics
=============================

The figures below come from the sign-off run of commit 1c0bcbc (``.ci/run``
on a clean clone, ``signoff run`` on every configuration), with the quiet OTA
of section 9. Every filter figure
is simulated with the core extracted from its layout (capacitance only) and
the network's cells as schematics with junction areas and estimated wire
loads; the comparator figures come from its schematic alone. The corners are
tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs)
and fast_hot (ff, 1.32 V, 85 C, bcs). The outputs are loaded by 2 pF per side
of cap_cmim of the same process (36.51 um square), whose value follows the
corner like every other MIM capacitor on the die, and the input is driven
through 50 ohm.

The phase margins hold with that load connected. With the outputs
unloaded, as while a SAR ADC's sampling switch is open, OTA2's differential
margin falls to 47.5 deg at slow_cold in the high range (codes 0, 32 and 63
held). With an ideal 2 pF per side, which does not follow the process
corner, it falls to 54.8 deg at fast_hot in the low range at code 63. Both
figures come from ``signoff sim`` of ``stability`` on copies of the sources
of d8d6c6f with the bench's ADC capacitors left out or made ideal (extracted
core).

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Corner, high range, calibrated (``ac_high``)
     - 960 to 1040
     - 1000.5
     - 999.9
     - 995.5
     - kHz
   * - Corner, low range, code of the high range (``ac_low``)
     - 96 to 104
     - 98.96
     - 99.59
     - 98.33
     - kHz
   * - Code found by calibration
     -
     - 28
     - 7
     - 56
     -
   * - DC gain, high range (``ac_high``)
     - -0.3 to 0.3
     - -0.004
     - -0.003
     - -0.006
     - dB
   * - Pole Q of the dominant pole pair, high range (``ac_high``)
     - 0.6964 to 0.7176
     - 0.7072
     - 0.7061
     - 0.7070
     -
   * - THD, 0.5 Vpp differential at 100 kHz (``thd_high``)
     - at most -60
     - -111.6
     - -106.9
     - -105.1
     - dBc
   * - Output noise, 1 kHz to 1 MHz, high range (``noise_high``)
     - at most 100
     - 62.3
     -
     -
     - uVrms
   * - Phase margin, differential, each OTA in place, both ranges, codes 0,
       63 and 32 held (``stability``)
     - at least 55
     - 59.2
     - 56.8
     - 55.5
     - deg
   * - Phase margin, common mode, same cases (``stability``)
     - at least 50
     - 64.7
     - 68.9
     - 54.0
     - deg
   * - Supply current, high range (``idd``)
     - at most 4.4
     - 2.88
     -
     -
     - mA
   * - Supply current, low range (``idd``)
     - at most 1.2
     - 0.71
     -
     -
     - mA
   * - Input-pair tail source-drain voltage, input common mode vcm + 50 mV
       (``headroom``)
     - at least 100
     -
     - 189.2
     -
     - mV
   * - 100 kHz gain after power-up and calibration (``system``)
     - -0.3 to 0.3
     - -0.004
     - -0.004
     - -0.007
     - dB
   * - Start-up, supply at 90% to both common modes within 10 mV of the vcm
       tap (``system``)
     - at most 3
     - 0.22
     - 0.46
     - 0
     - us
   * - Comparator offset sigma, 30 samples (``offset``, schematic)
     - at most 1.2
     - 0.76
     -
     -
     - mV
   * - Comparator trip move, OTA2 output common mode +-10 mV
       (``offset_shift``, schematic)
     - at most 1
     -
     - 0.029
     -
     - mV

The pole Q is that of the dominant pole pair, from a fit of 1/H with one
extra real pole (``measure/dominant.py``), the quantity that R1's
predistortion sets. The plain second-order fit up to twice the corner reads
the OTAs' phase lag as extra Q and gives 0.7298 at tt. The worst phase
margin of the drawn core alone (``signoff/core.toml``, codes 0, 63 and 32
held, extracted core) is 55.5 deg at fast_hot in the same run. With
mismatch (five samples a corner, ``ac_high``), the calibrated corner lies
between 989.0 and 1011.1 kHz. The calibrated responses of both ranges are
plotted below from an earlier run with the OTA before its redesign (``make
datasheet-plots`` on the sources of f84ad4d, extracted core, corners 994.8,
1008.1 and 998.9 kHz). They have not been redrawn for the quiet OTA.

The two OTAs of the core are judged in place by the ``ota`` bench, each as an
inverting stage with the filter's R and C (OTA1 driving R2 into a virtual
ground, OTA2 also the ADC's 2 pF), on the extracted core. Its rows are the
project's own, and the following table gives them from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Input noise, averaged over 1 kHz to 1 MHz, flicker included, high
       range
     - at most 12
     - 10.10
     - 8.61
     - 11.24
     - nV/rtHz
   * - Input noise, same, low range (printed only)
     -
     - 16.57
     - 13.69
     - 18.91
     - nV/rtHz
   * - OTA2 input offset sigma, 30 samples, high range
     - at most 0.5
     - 0.460
     -
     -
     - mV
   * - DC gain, outputs at vcm and vcm -+ 0.2 V, both ranges, worst
     - at least 60
     - 65.7
     - 68.0
     - 61.7
     - dB
   * - Unity-gain frequency, DC gain times the -3 dB frequency, high range
     - 110 to 250
     - 116.7
     - 124.1
     - 114.7
     - MHz
   * - Output common mode against vcm
     -
     - 0.0 to +3.8
     - -4.9 to +3.6
     - +2.9 to +5.6
     - mV

Before its redesign the OTA read 18.2 nV/rtHz, an OTA2 offset sigma of
0.64 mV, 53.4 dB of gain at fast_hot (``ota`` on its schematic) and a
gain-bandwidth of 140 MHz in place (``model``). The quiet OTA has a pair of
24 fingers of 20u/0.5u a side (480 um wide), fold sinks of 240 um2 a side at 2 um length
and PMOS loads of 2 um, so the sinks' gm is less against the pair's and their
flicker and mismatch fall with their area.

.. image:: ac_response.png

5. Calibration
==============

5.1 Sequence and time
---------------------

Calibration starts on every rising edge of ``rst_n``. The clock is gated off
once it ends. The steps are counted in cycles of the bench clock as follows.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Action
   * - synchronise
     - 2 to 3
     - ``rst_n`` release passes a two-stage synchroniser
   * - settle
     - 256
     - bias, common-mode feedback and ladder settle at code 32
   * - search
     - 6 ramps of 22
     - C2 reset for 4 cycles, ramp for 16, decide in 2; one bit a ramp, MSB
       first
   * - check
     - 2 ramps of 22
     - code k - 1 must pass and k + 2 must not, else ``cal_error``
   * - total
     - 434 to 435
     - 8.7 us at 50 MHz, then the loop closes and the range pin applies

The corner scales with the clock period, so the clock must hold its
frequency during calibration. The calibration transient at tt is shown
below (``make datasheet-plots``, extracted core). The upper trace is the
differential output, ramping once per trial against the 0.4 V threshold, and
the lower one is the code on the trim bus.

.. image:: calibration_transient.png

5.2 Errors after calibration
----------------------------

The corner error after calibration is given below beside the error that
an uncalibrated part shows with code 32 held, both from the sign-off run of
1c0bcbc. The calibrated figures are those of section 4. The code-32 figures
are the transistor AC runs of the model bench in that run (extracted core,
code 32 with the rounding unit in).

.. list-table::
   :header-rows: 1

   * - Corner
     - High range, calibrated
     - High range, code 32
     - Low range, calibrated
     - Low range, code 32
   * - tt
     - +0.05%
     - -3.38%
     - -1.04%
     - -4.41%
   * - slow_cold
     - -0.01%
     - -19.84%
     - -0.41%
     - -20.04%
   * - fast_hot
     - -0.45%
     - +18.12%
     - -1.67%
     - +16.65%

5.3 Mismatch
------------

The spread of the calibrated corner over 30 mismatch samples at tt and
slow_cold is given in ``doc/mismatch.rst`` (``make mismatch``, extracted
core). The sigma of the corner is 7.4 kHz at tt and 6.9 kHz at slow_cold,
and the sample farthest from 1 MHz lies at 1.0179 MHz. Every sample
calibrated with ``cal_error`` clear.

5.4 Drift with the code held
----------------------------

The part below was calibrated at 27 C (code 31 at tt), and the code was then
held while the temperature moved. The figures come from ``make drift``
(``sweeps/drift.toml``, AC runs at tt process and 1.2 V on the extracted
core). A part that stays in operation over a wide temperature swing should be
calibrated again by a pulse on ``rst_n``.

.. include:: drift.rst

5.5 Residual over RC
--------------------

The model of section 8, calibrated by ``cal_logic`` over an RC spread from
0.74 to 1.46 of nominal, gives the residual corner error of both ranges in
``doc/calibration_sweep.rst`` (``make calibration-sweep``). Inside the bank
(RC from 0.81 to 1.34 of nominal) the residual moves within a band about one
LSB (0.8%) wide, which the rounding unit centres on the search's decision.
The model's own calibration path sits some 1.3% lower than the transistors'
at tt, so the sweep shows the shape of the residual rather than its absolute
value. Beyond the bank the search ends at code 0 or 63 and ``cal_error`` is
set.

6. Trim procedure
=================

6.1 Power-up order
------------------

vdd, vref, iref and clk must be valid before ``rst_n`` rises. With ``iref``
5 us late against ``rst_n`` (``make power-order``, extracted core), the
calibration still ended with code 31 and ``cal_error`` clear, because the
256 settle cycles let the bias arrive before the first ramp, but the start-up
read 4.37 us against 3 us. A bias that is still dead at the first ramps gives
a wrong code. In the ``logic`` bench's cases with the bias off for 2, 4, 6
and 8 ramps, the check ramps set ``cal_error`` (a hand run of the RTL bench
with its verbose output); the bench itself requires the flag only when the
bias stays off for all 8.

6.2 Using the code pins
-----------------------

While ``rst_n`` is low the loop is closed, the code is 32 and ``cal_done`` is
0, and ``range`` and ``code_load`` act at once. During calibration both pins
are read but not applied; the high range is forced and the trial codes drive
the banks. Once ``cal_done`` is set, ``range`` selects the corner at once,
and ``code_load`` = 1 replaces the calibrated code by ``code_in``. Clearing
``code_load`` brings the calibrated code back. A code found once can thus be
stored by the microcontroller and loaded after later power-ups, at the cost
of the drift of section 5.4.

6.3 On cal_error
----------------

``cal_error`` means that the search ended at code 0 or 63, or that a check
ramp disagreed with the search. The first points to an RC outside the bank's
reach, the second to a disturbed calibration (a bias, reference or clock not
yet valid). Pulse ``rst_n`` low once to calibrate again after checking the
power-up order. If the flag returns, use ``code_load`` with a stored code or
with code 32, which gives the uncalibrated spread of section 5.2.

7. Calibration logic
====================

``cal_logic`` (``rtl/cal_logic.sv``) holds 46 flip-flops with asynchronous
reset, a two-stage release synchroniser and a clock gate made of the kit's
latch with reset (``sg13g2_dllr_1``) and AND gate, which stops the clock once
calibration ends. The logic bench's synthesis with Yosys onto the kit's
typical cells gives 257 cells, 4365 um2 by Yosys's cell statistics in a
hand run of the same script.

7.1 Timing and routing
----------------------

The logic goes through the kit's stock OpenROAD flow by ``flow/run.sh``
(``flow/config.mk``, ``flow/cal_logic.sdc``) at a 50 MHz clock. Inputs and
outputs are given 5 ns each on the analog side, ``rst_n`` is asynchronous,
and both corners of the flow (slow, 1.08 V, 125 C and fast, 1.32 V, -40 C)
carry a 5% derate. The results are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Worst setup slack, slow and fast
     - at least 0
     - 8.22 ns
   * - Worst hold slack, slow and fast
     - at least 0
     - 0.092 ns
   * - Violations left by the detailed router
     - 0
     - 0
   * - Nets with antenna violations
     -
     - 0
   * - Cells after the flow (128 of them hold buffers), cell area
     -
     - 449, 6728 um2

These are the ``flow`` bench's figures in the sign-off run of c9b274d. The
worst setup path runs from the clock gate's latch, which opens on the falling
edge, to the gating check at its AND gate.

7.2 Verification
----------------

The logic bench (``benches/logic.py``, ``tb/logic_bench.sv``) runs
``cal_logic`` against the model in Icarus, on the RTL and on a gate-level
netlist that it synthesises with Yosys onto the kit's cells. Its cases are an
RC sweep of 31 plants whose threshold codes step evenly from 74 down to -8,
beyond both ends of the bank, at comparator offsets of -3.6, 0 and +3.6 mV
(three sigma), a reset placed at 25 points of the
sequence, range and ``code_load`` moved at six points of a calibration, and
the bias held off for 0 to 8 ramps. The 67 plants of the sweep with threshold
codes of 2 to 61 are calibrated a second time with decision noise, a seeded
normal draw of 0.76 mV sigma (the comparator's offset sigma) added to the
offset at every decision.

The checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Rule
   * - Code
     - Equal to the floor of the plant's threshold code, limited to 0 to 63.
       The threshold code is found by a bisection of single ramps (0.011
       code). A threshold within 0.02 code of an integer n accepts n - 1 or n.
   * - ``cal_error``
     - Set exactly when the code is 0 or 63.
   * - Code with noise
     - Within one code of the rule above. The share of these calibrations
       that set ``cal_error`` is printed as ``noisy_error_pct``.
   * - Sample pulse
     - At every strobe, ``sample`` was high for the four reset cycles and is
       low from the end of reset through the strobe and the decision cycle.
   * - At rest
     - For eight cycles after each calibration, no gated clock edge, and
       ``cal``, ``reset``, ``sample`` and ``strobe`` low.
   * - Pins and reset
     - Reset state, range and ``code_in`` applied at once outside
       calibration and held off during it.
   * - Unknown outputs
     - No output is x or z, sampled every 2.5 ns after ``rst_n`` first falls.

Besides ``failures`` and ``unknown_outputs``, the bench prints ``checks``,
the number of checks on both netlists, and ``noisy_error_pct``, the worse
netlist's share. Both have rows of the project (``logic_checks``, at least
4966, and ``logic_noisy_error``, at most 5%).

In the sign-off run of 1c0bcbc the bench made 2483 checks on each netlist
with no failure and no unknown output, and none of the 67 noisy
calibrations set ``cal_error``. In the planted faults of the same run, the
shifted trial bit (``tests/faults/trial_bit_shift.patch``) gave 48 failures
on each netlist, and an upper check ramp at k + 1
(``tests/faults/upper_check_next_code.patch``) set ``cal_error`` in 6 of
the 67 noisy calibrations (8.96%). ``tb/cal_logic_tb.sv``, a faster
testbench with plant models of its own, passes its 427 checks
(``make test-logic``) and exits non-zero when any check fails.

8. Model
========

The real-number model states the biquad in SystemVerilog reals and is used
for records too long for transistors (the calibration sweep) and in system
testbenches of the microcontroller. ``model/betony_rnm.sv`` has the IP's
ports, with reals on the analog pins (``inp``, ``inn``, ``outp``, ``outn``,
``vref``, ``iref``), and holds ``cal_logic`` and ``model/biquad_rnm.sv``, the
analog part.

8.1 Equations
-------------

One side of the differential circuit is solved, and the outputs are vcm plus
and minus that side's voltage. The state holds each integrator's summing node
x, each OTA's first-stage state w and each OTA's output y. Each OTA is

.. code-block:: text

   y = -A0 / ((1 + s/p1) (1 + s/p2)) x,   A0 p1 = 2 pi ft,

with its input capacitance on x. The summing nodes obey

.. code-block:: text

   (C + Cin1) dx1/dt - C dy1/dt = (u - x1)/R - (y2 + x1)/R + (y1 - x1)/R1
   (C + Cin2) dx2/dt - C dy2/dt = (d - x2)/R

where u is the input of the side and d is y1 while filtering or the tap drive
during calibration, with the reset switch across C2 while ``reset`` is high.
The system M dv/dt = -G v + D e is advanced by a fixed step h with the
bilinear rule, v' = (2M/h + G)^-1 ((2M/h - G) v + D (e' + e)), whose matrices
are rebuilt on every change of range, code, ``cal`` or ``reset``. The
comparator sees the differential output through a first-order lag and
decides at the rising ``strobe`` with its offset. An ``iref`` under 5 uA
leaves both OTAs without gain.

8.2 Parameters
--------------

The parameters and their defaults are listed below. The defaults of the OTAs
are the model bench's figures at tt on the extracted core in the sign-off run
of c9b274d, those of R and R1 its block figures at tt for the present R1, and
the tap ratios a nodal solution of the ladder loaded by R2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``A0_k_HIGH``, ``A0_k_LOW``
     - 1695, 2065; 894, 960
     - DC gain of OTA k in place
   * - ``FT_k_HIGH``, ``FT_k_LOW``
     - 137.2, 139.2; 44.9, 44.6 MHz
     - gain-bandwidth of OTA k in place (A0 p1 / 2 pi)
   * - ``FP2_k_HIGH``, ``FP2_k_LOW``
     - 99.0, 65.4; 21.3, 15.2 MHz
     - second pole of OTA k in place
   * - ``CIN_k_HIGH``, ``CIN_k_LOW``
     - 629, 630; 536, 533 fF
     - input capacitance of OTA k, per side
   * - ``R_HIGH``, ``R1_HIGH``, ``R_LOW``, ``R1_LOW``
     - 15160, 10554, 154311, 108503 ohm
     - resistor cells with their range gates
   * - ``C_FIXED``, ``C_UNIT``, ``C_ROUND``
     - 7.980 pF, 84 fF, 42 fF
     - bank capacitance, C = C_FIXED + code C_UNIT + rnd C_ROUND
   * - ``DRIVE_RATIO``, ``THRESHOLD_RATIO``
     - 0.25199, 0.50098
     - differential tap drive and threshold over vref, ladder loaded by R2
   * - ``OFFSET``, ``LAG``, ``DECIDE``
     - 0, 2.6 ns, 2 ns
     - comparator offset, input lag and decision delay
   * - ``OTA2_OFFSET``, ``R_RESET``
     - 0, 400 ohm
     - OTA2 input offset, reset switch
   * - ``STEP``
     - 0.5 ns
     - time step; the model bench uses 2 ns in the high range and 20 ns in
       the low range

A testbench may write ``analog.rc_scale`` (the capacitance times a process
factor) and ``analog.offset`` between calibrations and then call
``analog.retune()``, as the logic bench and the calibration sweep do.

8.3 Agreement with the transistors
----------------------------------

The ``model`` bench measures the parameters at each corner and compares
the model with the transistor AC of the filter at code 32 in both ranges. The
model's corner, pole frequency and Q come from its own sine response, and the
transistors' from their AC response, both through ``measure.response``. The
worse range of each figure is given below, from the sign-off run of 1c0bcbc.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Corner error (``fc_error_pct``)
     - at most 2%
     - 0.23%
     - 0.25%
     - 0.14%
   * - Pole frequency error (``f0_error_pct``)
     - at most 2%
     - 0.08%
     - 0.07%
     - 0.09%
   * - Pole Q error (``q_error_pct``)
     - at most 2%
     - 0.38%
     - 0.34%
     - 0.49%
   * - OTA gain-bandwidth in place, high range
     -
     - 116, 118 MHz
     - 124, 126 MHz
     - 113, 116 MHz
   * - OTA second pole in place, high range
     -
     - 96, 59 MHz
     - 130, 86 MHz
     - 78, 48 MHz
   * - OTA output resistance in place, high range
     -
     - 4.62 kOhm
     - 4.85 kOhm
     - 4.53 kOhm

At tt the transistors' pole, from the same second-order fit, sits 2.5% under
1/(2 pi R C), and their Q 4.3% over R1/R, with R (15.16 kOhm, gate
included), R1 (10.55 kOhm) and C (10.71 pF at code 32) measured on the
blocks. Their dominant pole pair sits 1.1% under and 1.5% over. The OTAs'
gain and bandwidth taken in place explain both. The same model with
single-pole OTAs and no input capacitance, which the bench also runs, stays
within 0.15% on f0 and 1.14% on Q at every corner. The second pole and the
input capacitance change f0 by 0.09% and Q by 0.65% at most, and bring Q
closer at every corner but tt in the high range.
The output resistance acts through the gain measured in place, since each
OTA's load in the filter is the network itself, and is printed for reference
from a second AC run that drives current into the outputs.

A reversed trim bus on one C1 bank (``tests/faults/c1_bus_reversed.patch``)
moves f0 by 6.5% and Q by 7.9% in opposite senses, and the corner by only
1.2% (a run of the bench at tt on a patched copy), which is why f0 and Q have
rows of their own. An R1 with the values
of R (``tests/faults/r1_copied.patch``) moves the corner by 13.6 to 13.7%
(the planted faults of the sign-off run of 1c0bcbc).

9. Layout
=========

The drawn core holds the two OTAs with their common-mode feedback and Miller
networks and the bias block, 407.4 by 112.7 um or 45894 um2 in all
(``core.area_um2`` of ``signoff run signoff/core.toml``). It is drawn by
``layout/core.tcl`` from the kit's device generators, with each input pair a
common-centroid quad in its own tail-tied n-well and OTA1 and OTA2 mirrored
about the bias column. The NMOS fold sinks of each OTA, fixed and CMFB
controlled, are one common-centroid array over two rows with a dummy finger
at each row end, and both outputs of an OTA are wired alike. The CMFB
diodes and the vbn and vbpc sinks lie on two rows under the sinks, in the
sinks' 7.5 um fingers, so that the mirror ratios hold over the corners. The
PMOS devices are drawn in 20 um fingers, and the extracted core holds 485
MOS devices. The input quad, the sinks and the fold cascodes share one band, and
the second-stage NMOS, the PMOS cascodes and the nulling resistors are
placed at the fold cascodes, which keeps ``x1`` and ``x2`` near 35 fF of
wiring. The picture is made by ``layout/render.py``.

Two planted faults of the drawn core are run by each sign-off: the bias
block's substrate ties left out (``tests/faults/missing_tie.patch``), caught
by the LU.b count, and each Miller capacitor drawn with two of its three
cmim units (``tests/faults/miller_single_unit.patch``), caught by the
differential phase margin of ``signoff/core.toml``.

.. image:: core_layout.png

10. betony4, fourth-order mode
==============================

``betony4`` is a second top cell: sections A (input) and B (output) in
cascade, each the drawn core with a ``section`` cell and a ``qresistor``, one
``frontend`` (ladder and comparator) and one ``cal_logic``. Section B's lossless integrator is calibrated, and the one
code drives all four capacitor banks in both ranges. Its pins are those of
``betony`` with the changes below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - qa[1:0]
     - input
     - Q code of section A, applied at once, decoded in the analog cell
   * - qb[1:0]
     - input
     - Q code of section B, applied at once, decoded in the analog cell
   * - iref
     - input
     - 20 uA bench reference current, into both cores' bias blocks

The Q pins may change at any time, and the calibrated code stays valid with
no recalibration. The calibration ramp runs through section B's R2 and C2
alone with the high range forced, so neither R1 nor the Q code enters the
code it finds. A Q-pin change during calibration has not been simulated.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Code
     - Q
     - Use
   * - 00
     - 0.5000
     - 00 on both sections: critically damped, -3 dB at 0.435 f0
   * - 01
     - 0.5412
     - with 11 on the other section: Butterworth, -3 dB at f0
   * - 10
     - 0.7071
     - 10 on both sections: Linkwitz-Riley, -3 dB at 0.802 f0
   * - 11
     - 1.3066
     - with 01: Butterworth; the main mode is qa = 11, qb = 01

The figures below are from ``signoff run signoff/betony4.toml`` in the CI
run of 1c0bcbc (extracted core in both sections, network cells as
schematics). Q and pole frequency are each
section's dominant pole pair; their ranges cover both sections, all four
codes and both ranges.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Calibrated code
     - 28
     - 7
     - 56
     - 1 to 62 without cal_error
   * - -3 dB corner, high range
     - 1.0004 MHz
     - 1.0000 MHz
     - 0.9950 MHz
     - 0.96 to 1.04 MHz
   * - -3 dB corner, low range
     - 98.96 kHz
     - 99.73 kHz
     - 98.27 kHz
     - 96 to 104 kHz
   * - DC gain, high and low range
     - -0.007, -0.011 dB
     - -0.005, -0.008 dB
     - -0.012, -0.017 dB
     - 0 +- 0.3 dB
   * - Gain at 10 times the corner, high and low range
     - -79.8, -79.9 dB
     - -79.9, -80.0 dB
     - -79.5, -79.9 dB
     - at most -72 dB
   * - Section Q against its code
     - -0.02 to +0.03%
     - -0.18 to +0.09%
     - -0.17 to -0.01%
     - within 1.5%
   * - Section pole frequency against 1 MHz or 100 kHz
     - -0.96 to +0.18%
     - -0.34 to +0.26%
     - -1.51 to -0.24%
     - within 4%
   * - Output noise, 1 kHz to 1 MHz, high range
     - 82.4 uVrms
     - 74.0 uVrms
     - 87.8 uVrms
     - at most 100 uVrms at tt
   * - Least phase margin of the four OTAs, differential
     - 59.2 deg
     - 57.8 deg
     - 55.5 deg
     - at least 55 deg
   * - Least phase margin of the four OTAs, common mode
     - 62.0 deg
     - 66.4 deg
     - 57.5 deg
     - at least 50 deg
   * - THD, 0.5 Vpp differential, 100 kHz, high range
     - -106.4 dBc
     -
     -
     - at most -60 dBc
   * - Supply current after calibration, high and low range
     - 5.76, 1.43 mA
     -
     -
     - at most 8.8, 2.4 mA

The three mismatch samples at tt calibrated to codes 29, 30 and 29, with the
high-range corner at 0.9916, 0.9828 and 0.9906 MHz and the low-range corner
at 98.14, 97.24 and 98.06 kHz. The phase margins hold codes 0, 63 and 32
at Q codes 00 and 11 in both ranges, with no calibration. Section A's
outputs carry 1 pF a side, so that its OTA2 keeps its margin in the high
range at slow_cold. Section B drives the outputs, and its margins hold with
the same 2 pF per side of cap_cmim connected as betony's (section 4). With
the outputs unloaded, section B's OTA2 falls to 47.4 deg at slow_cold in
the high range, and with an ideal 2 pF per side to 54.8 deg at fast_hot in
the low range at code 63 (``stability4`` on the copies of section 4).

Output noise is 1 kHz to 1 MHz in the high range at the Butterworth code. It
reads 82.4 uVrms at tt, against 112.2 uVrms with the OTA before its
redesign, whose input noise was 18.2 nV/rtHz against 10.1 now. The
real-number model of betony4 is not built yet.

The planted fault ``tests/faults/qb_bits_swapped.patch`` swaps section B's
Q pins, so that its codes 01 and 10 select each other's branch. The CI run
of 1c0bcbc caught it with ``section_q_held``, both sections' Q at every Q
code in the high range at code 32 held, which read +30.59% at code 01 and
-23.50% at code 10 at tt against 1.5%, and -0.086 to -0.029% without the
fault.
