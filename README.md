# betony-biquad

betony-biquad is a programmable second-order Butterworth low-pass filter (Q = 0.707, DC gain 1) that sits ahead of the SAR ADC of a microcontroller. One range pin sets the -3 dB corner to 1 MHz or 100 kHz. A start-up calibration trims both integrating capacitors against a bench reference voltage and the bench clock, so that the corner holds within 4% on IHP SG13G2 (sg13_lv MOS, rppd, cap_cmim) from 1.08 to 1.32 V and -40 to 85 C. A second top cell, `betony4`, cascades two such sections into a fourth-order filter whose sections' Q is set by pins, calibrated once (section 3).

## 1. Design

The filter is a fully differential Tow-Thomas loop of a lossy integrator (OTA1, C1, R1) and a lossless one (OTA2, C2). The crossed differential feedback through R3 replaces the inverting third amplifier. With C1 = C2 = C and R2 = R3 = R4 = R, the corner is 1/(2 pi R C), Q = R1/R and the gain is R3/R4. The range pin multiplies every resistor by 10 through transmission gates on the virtual-ground side and cuts the OTA bias by 4.

```
                 +-------------------- R3, crossed ----------------------+
                 |                                                       |
 inp/inn --R4----+--[OTA1]--+--bp--[sel]--R2--+--[OTA2]--+---------------+--> outp/outn
                 |  C1+bank | R1              |  C2+bank | reset         |    2 pF each
                 +----------+                 +----------+               |
                                      ^ taps                             v
          vref --> ladder ------------+----- threshold taps -----> comparator (4 inputs)
          iref --> bias --> OTA1, OTA2                                   | decision
   clk, rst_n, range, code_in, code_load --> cal_logic <----------------+
```

At start-up the logic opens the loop and drives R2 from ladder taps at vcm -+ 0.1 V, so that OTA2 ramps from reset for 16 clock cycles. A four-input StrongARM comparator with a switched-capacitor front end decides whether the ramp passed vcm +- 0.2 V, and a successive-approximation search sets the 6-bit trim code of both capacitor banks in six decisions. Two check ramps at codes k - 1 and k + 2 flag a search that went wrong. The sequence takes 432 cycles after a reset synchroniser of 2 to 3 cycles, so calibration ends 434 to 435 cycles (8.7 us at 50 MHz) after `rst_n` rises.

## 2. Results

The figures below were made by `signoff run` on `signoff/betony.toml` and `signoff/core.toml` in the whole `.ci/run` on a clean clone of commit 1c0bcbc with an empty HOME (section 4), at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every bench that holds the core simulates the core extracted by signoff from `build/layout/core.gds` (capacitance only), with the network's cells (resistors, capacitor banks, switches, ladder, comparator) as schematics with junction areas and estimated wire loads; the Netlist column says "extracted core" for these. The comparator's own benches hold no core and run on its schematic. The two layout-rule rows are counted on the drawn core's GDS by the `own_rules` bench of `signoff/betony.toml`. The OTA rows are the project's own, from the `ota` bench: both OTAs of the extracted core, each as an inverting stage loaded as in the filter. The model rows compare the real-number model with the transistor AC of the filter (extracted core) at code 32 in both ranges, the logic rows come from Icarus on the RTL and on a gate-level netlist of the kit's cells, and the flow rows from the stock OpenROAD flow. Each value is the worst over the corners and cases that its row names. Limits are the specification's, locked in `signoff/betony.limits.toml` and `signoff/core.limits.toml`, except the rows marked own. Every row is met. The items of `signoff/pending` that bear on betony are the project's own, with no locked row: block targets of the plan that are missed, the recorded runs not yet made on the final core, and the offset of the model's calibration path. The rest are betony4's model (section 3) and the drawn network, not built yet.

| Figure | Limit | Worst value | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Corner, high range, calibrated | 0.96 to 1.04 MHz | 0.9955 MHz (1.0005 at tt, 0.9999 at slow_cold) | fast_hot | extracted core | `ac_high` |
| Corner, high range, with mismatch (5 samples a corner) | 0.96 to 1.04 MHz | 1.0111 MHz (span 0.9890 to 1.0111) | slow_cold, sample 5 | extracted core | `ac_high` |
| Corner, low range, code from the high range | 96 to 104 kHz | 98.33 kHz (98.96 at tt, 99.59 at slow_cold) | fast_hot | extracted core | `ac_low` |
| DC gain, high range | 0 +- 0.3 dB | -0.006 dB | fast_hot | extracted core | `ac_high` |
| Pole Q of the dominant pole pair, high range | 0.6964 to 0.7176 | 0.7061 (0.7072 at tt, 0.7070 at fast_hot) | slow_cold | extracted core | `ac_high` |
| THD, 0.5 Vpp differential, 100 kHz | at most -60 dBc | -105.1 dBc | fast_hot | extracted core | `thd_high` |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 62.3 uVrms (84.1 with the OTA before) | tt | extracted core | `noise_high` |
| Phase margin, differential, each OTA in place, codes 0, 63 and 32 held, 2 pF of cap_cmim a side on the outputs | at least 55 deg | 55.5 deg | fast_hot | extracted core | `stability` |
| Phase margin, differential, drawn core, codes 0, 63 and 32 | at least 55 deg | 55.5 deg | fast_hot | extracted core | `stability` (core.toml) |
| Phase margin, common mode, each OTA in place, codes 0, 63 and 32 held, 2 pF of cap_cmim a side on the outputs | at least 50 deg | 54.0 deg | fast_hot | extracted core | `stability` |
| Supply current, high range | at most 4.4 mA | 2.88 mA | tt | extracted core | `idd` |
| Supply current, low range | at most 1.2 mA | 0.71 mA | tt | extracted core | `idd` |
| Comparator offset sigma, 30 samples | at most 1.2 mV | 0.76 mV | tt | schematic | `offset` |
| Comparator trip move, OTA2 common mode +-10 mV | at most 1 mV | 0.029 mV | slow_cold | schematic | `offset_shift` |
| Input-pair tail headroom | at least 100 mV | 189.2 mV | slow_cold | extracted core | `headroom` |
| OTA input noise, 1 kHz to 1 MHz, flicker included, high range (own) | at most 12 nV/rtHz | 10.10 nV/rtHz (18.2 before) | tt | extracted core | `ota` |
| OTA2 input offset sigma, 30 samples, high range (own) | at most 0.5 mV | 0.460 mV (0.64 before) | tt | extracted core | `ota` |
| OTA DC gain, outputs at vcm and vcm -+ 0.2 V, both ranges (own) | at least 60 dB | 61.7 dB (53.4 before) | fast_hot | extracted core | `ota` |
| OTA unity-gain frequency, DC gain times the -3 dB frequency, high range (own) | 110 to 250 MHz | 114.7 to 124.2 MHz (140 before) | fast_hot, slow_cold | extracted core | `ota` |
| Whole IP, 100 kHz gain after power-up and calibration | 0 +- 0.3 dB | -0.007 dB (-0.004 at tt) | fast_hot | extracted core | `system` |
| Calibration finishes by itself | 1 | 1 | every corner | extracted core | `system` |
| Calibration ends with cal_error clear | 0 | 0 | every corner | extracted core | `system` |
| Start-up, supply at 90% to both output common modes within 10 mV of the vcm tap | at most 3 us | 0.46 us | slow_cold | extracted core | `system` |
| LU.b markers (own count) | 0 | 0 | no corner | drawn | `own_rules` |
| Wide-metal spacing markers (own count) | 0 | 0 | no corner | drawn | `own_rules` |
| Model corner against the transistors, worse range | at most 2% | 0.25% | slow_cold | model and extracted core | `model` |
| Model pole frequency against the transistors (own row) | at most 2% | 0.10% | fast_hot | model and extracted core | `model` |
| Model pole Q against the transistors (own row) | at most 2% | 0.48% | fast_hot | model and extracted core | `model` |
| Logic bench failures, 2483 checks on each netlist | 0 | 0 | no corner | RTL and gates | `logic` |
| Logic bench checks, both netlists (own row) | at least 4966 | 4966 | no corner | RTL and gates | `logic` |
| Noisy calibrations that set cal_error (own row) | at most 5% | 0% | no corner | RTL | `logic` |
| Logic outputs unknown after reset | 0 | 0 | no corner | RTL and gates | `logic` |
| Setup slack of `cal_logic`, slow and fast, 5% derate | at least 0 ns | 8.22 ns | slow and fast | routed | `flow` |
| Hold slack of `cal_logic`, slow and fast, 5% derate | at least 0 ns | 0.092 ns | slow and fast | routed | `flow` |
| Routing violations of `cal_logic` | 0 | 0 | no corner | routed | `flow` |
| Stretch: corner within 2% | 0.98 to 1.02 MHz | 0.9955 MHz | fast_hot | extracted core | `ac_high` |
| Stretch: THD | at most -70 dBc | -105.1 dBc | fast_hot | extracted core | `thd_high` |

The "before" figures are those of the OTA of the CI runs of d101f0f and 464e81a: noise, offset and gain from the `ota` bench on the schematic of that OTA, and 140 MHz its in-place gain-bandwidth from the `model` bench. The phase margins hold with the benches' load on the outputs, 2 pF per side of cap_cmim of the same process (36.51 um square), whose value follows the corner like every other MIM capacitor on the die. With the outputs unloaded, as while a SAR ADC's sampling switch is open, OTA2's differential margin falls to 47.5 deg at slow_cold in the high range, and with an ideal 2 pF per side, which does not follow the corner, to 54.8 deg at fast_hot in the low range at code 63 (`signoff sim` of `stability` on copies of the sources of d8d6c6f with the bench's ADC capacitors left out or made ideal, extracted core). The Q row reads the dominant pole pair from `measure/dominant.py`, the quantity that R1's predistortion sets; the plain second-order fit, which reads the OTAs' phase lag as extra Q, prints beside it as `q` (0.7298 at tt). The calibrated code is 28 at tt, 7 at slow_cold and 56 at fast_hot, and the mismatch samples lie between codes 6 and 57. Over the six crossings of the ranges betony calibrates from code 5 (ff_wcs_hot) to 57 (ss_bcs_cold) (`ac_high` by `signoff sim`, extracted core, design notes, section 4), inside the window of 5 to 58 that the bank's fixed part was set for (design review finding 24). The start-up reads 0 at fast_hot, where both common modes are within 10 mV of the vcm tap before the supply reaches 90%. In the same run the drawn core passed drc, lvs and pex in `signoff/core.toml`, and both configurations ended SIGNOFF PASS. The six planted faults of the two configurations were caught: the layout fault `tests/faults/missing_tie.patch` by the LU.b row (25 markers), two of the three cmim units of each Miller capacitor (`tests/faults/miller_single_unit.patch`) by the core's differential phase margin (46.1 deg against 55, at fast_hot), the reversed C1 trim bus `tests/faults/c1_bus_reversed.patch` by the model's pole-frequency row (6.20 to 6.27%), the R1 given R's values `tests/faults/r1_copied.patch` by the model agreement row (13.58 to 13.68%), the shifted trial bit `tests/faults/trial_bit_shift.patch` by the logic bench (96 failures), and the upper check ramp at k + 1 (`tests/faults/upper_check_next_code.patch`) by `logic_noisy_error` (8.96% of the noisy calibrations set cal_error). The clone had no `../shared/lock` beside it, so the lock check read not applicable there; `signoff lock` in the work tree gives LOCK PASS. The datasheet, `doc/datasheet.rst`, gives the figures of each corner. The recorded runs outside CI (`make mismatch`, `make crossings`, `make drift`, `make calibration-sweep`) have not been made on the final core, so `doc/mismatch.rst`, `doc/crossings.rst`, `doc/drift.rst` and `doc/calibration_sweep.rst` still hold earlier runs made with the OTA before, and `signoff/pending` lists them.

The core (45894 um2, 485 MOS devices once extracted) is drawn by `layout/core.tcl` from the kit's device generators, with OTA1 and OTA2 mirrored about the bias column and each MIM column at the outer edge. Each OTA's input pair and its NMOS fold sinks are common-centroid arrays with end dummies, the sinks' mirror devices are drawn in the sinks' own finger width, and its two outputs are wired alike (67.3 and 66.9 fF of wiring). PMOS fingers are 20 um wide, so that the extracted core holds about as many devices as the core of the OTA before (419), because the extracted netlist has one device a finger and a transient's time follows the device count (design notes, section 11). The drawing helpers (rectangles, vias, device rows, ties, pins, MIM plates) are in `layout/draw.tcl`, which every cell script sources. The four 190 um sense resistors are single rppd devices in rows under the core. The picture below is made by `layout/render.py` from `build/layout/core.gds`.

![Core layout](doc/core_layout.png)

## 3. betony4, the fourth-order filter

`betony4` is a second top cell beside `betony`: two Tow-Thomas sections in cascade make a fourth-order low-pass, and each section's Q is set by a 2-bit code on its own pins, qa[1:0] for section A (input) and qb[1:0] for section B (output, which drives the ADC's 2 pF per side). Its other ports are those of `betony`. Both sections have the same pole frequency, so one calibration of section B's lossless integrator sets the one 6-bit code that drives all four capacitor banks in both ranges. Each section is the drawn core (extracted in every bench) with a `section` cell (R2, R3, R4, both banks, selector and reset switches) and a `qresistor` cell (R1); one `frontend` cell (ladder and comparator), one `calresistor` cell and one `cal_logic` serve both. Section A's cal and reset are tied low, so its loop stays closed while B is calibrated. The iref port takes 20 uA: both cores' iref inputs are diode-connected, and one 10 uA source into both would give each about 5 uA and halve every OTA current. The main mode is Butterworth with the high Q first, qa = 11 and qb = 01, so that the low-Q section filters the high-Q section's peaked noise (design review finding 18).

```
 qa[1:0] --> R1 of A                              qb[1:0] --> R1 of B
              |                                                |
 inp/inn --> [ core A | section A | R1 ] --ap/an--> [ core B | section B | R1 ] --+--> outp/outn
              ^ code c[5:0]                          ^ code c[5:0], cal, reset     |    2 pF each
              |                                      |                            v
 vref --> frontend: ladder ----------------- taps --> R2 of B  comparator <-----+
 iref, 20 uA --> both cores' bias                                   | decision
 clk, rst_n, range, code_in, code_load --> cal_logic <--------------+
                                           cal_logic --> c[5:0], cal, reset, sample, strobe
```

Each section's R1 is four parallel rppd branches per half, one per Q code, each with its high-range segment, its low-range segment and its own select gates at the virtual-ground side, decoded from the code and the range pin by a few transistors in the cell, so none of these gates sees signal swing. An unselected branch carries no current. The loop selector in series with R2 does see signal swing, 0.24 to 0.56 V near f0 at the Butterworth code, where its on-resistance reaches 748 ohm at slow_cold (design review finding 26). The THD case near f0/3 that would show it is not built yet (`thd4_near_corner` in `signoff/pending`). A branch is Q times R (R = 15.12 kOhm in the high range, 154.3 kOhm in the low range), less the lift that the OTAs' finite bandwidth gives the dominant pole pair's Q at that Q. The lifts are the mean of both sections from the dominant-pair fits of the `betony4` bench at tt (calibrated code 32, schematic core, OTA of 119 MHz), and are given in `cells/qresistor.sp` beside each value.

| Code (q1 q0) | Q | Response with the other section's code | R1, high range | R1, low range | Q lift taken out, high and low |
|---|---|---|---|---|---|
| 00 | 0.5000 | 00 + 00: critically damped, -3 dB at 0.435 f0 | 7.4802 kOhm | 76.839 kOhm | 1.07% and 0.40% |
| 01 | 0.5412 | with 11: Butterworth, -3 dB at f0 | 8.0881 kOhm | 83.144 kOhm | 1.17% and 0.44% |
| 10 | 0.7071 | 10 + 10: Linkwitz-Riley, -3 dB at 0.802 f0 | 10.527 kOhm | 108.50 kOhm | 1.56% and 0.56% |
| 11 | 1.3066 | with 01: Butterworth | 19.211 kOhm | 199.67 kOhm | 2.84% and 0.97% |

A section's Q and pole frequency are those of its dominant pole pair, from `measure/dominant.py`, which fits 1/H as a cubic up to three times the -90 deg point, so that the OTAs' extra poles are not read as Q (design review finding 19). Section A is fitted from the input to its own output, section B from A's output to the filter's output. `betony`'s Q row reads the same pair.

The code sets R2 C in proportion to the ladder's ratio of ramp drive to threshold. betony's R1 and every R1 branch of betony4 are predistorted for the dominant pole pair, so each filter's -3 dB corner lies on its pairs' pole frequency and one ratio serves both top cells. betony4 calibrates to betony's code at every corner of the CI run (28, 7 and 56 at tt, slow_cold and fast_hot) and at both end crossings (5 at ff_wcs_hot and 57 at ss_bcs_cold, `betony4` and `ac_high` by `signoff sim`, extracted core). The ratio is set by the ladder's two middle units (design notes, section 4).

The figures below come from `signoff run signoff/betony4.toml` in the CI run of 1c0bcbc (section 2), with the corners of the lock written in `signoff/betony4.toml`. The benches simulate the extracted core in both sections, with the network's cells as schematics; the Netlist column says "extracted core" for these. The `betony4` bench runs one calibration transient with `cal_logic` per corner and mismatch sample, then every AC case and the noise from that code. `stability4` holds codes 0, 63 and 32 with no calibration, and `betony4_held` sweeps both sections at every Q code in the high range at code 32 held, with no calibration.

| Figure | Limit | Worst value | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Corner, high range, calibrated, Butterworth code | 0.96 to 1.04 MHz | 0.9950 MHz (1.0004 at tt, 1.0000 at slow_cold) | fast_hot | extracted core | `betony4` |
| Corner, high range, with mismatch (3 samples at tt) | 0.96 to 1.04 MHz | 0.9828 MHz (span 0.9828 to 0.9916) | tt, sample 2 | extracted core | `betony4` |
| Corner, low range, code from the high range | 96 to 104 kHz | 98.27 kHz (98.96 at tt, 99.73 at slow_cold) | fast_hot | extracted core | `betony4` |
| DC gain, both ranges | 0 +- 0.3 dB | -0.017 dB | fast_hot, low range | extracted core | `betony4` |
| Gain at 10 times the corner, both ranges | at most -72 dB | -79.5 dB | fast_hot, high range | extracted core | `betony4` |
| Calibration ends with cal_error clear | 0 | 0 | every corner | extracted core | `betony4` |
| Each section's dominant-pair Q against its code, every code, both ranges | within 1.5% | -0.18% | slow_cold | extracted core | `betony4` |
| Each section's pole frequency against 1 MHz or 100 kHz, every code, both ranges | within 4% | -1.51% | fast_hot | extracted core | `betony4` |
| Each section's dominant-pair Q against its code, every code, high range, code 32 held (own row for the planted fault) | within 1.5% | -0.086% | tt | extracted core | `betony4_held` |
| THD, 0.5 Vpp differential, 100 kHz, high range | at most -60 dBc | -106.4 dBc | tt | extracted core | `thd4` |
| Output noise, 1 kHz to 1 MHz, high range | at most 100 uVrms | 82.4 uVrms (112.2 with the OTA before) | tt | extracted core | `betony4` |
| Supply current, high range, after calibration | at most 8.8 mA | 5.76 mA | tt | extracted core | `idd4` |
| Supply current, low range, after calibration | at most 2.4 mA | 1.43 mA | tt | extracted core | `idd4` |
| Phase margin, differential, each of the four OTAs in place, Q codes 00 and 11, 2 pF of cap_cmim a side on the outputs | at least 55 deg | 55.5 deg (section B's OTA2, low range, code 63) | fast_hot | extracted core | `stability4` |
| Phase margin, common mode, each of the four OTAs in place, Q codes 00 and 11, 2 pF of cap_cmim a side on the outputs | at least 50 deg | 57.5 deg | fast_hot | extracted core | `stability4` |
| Model against the transistors | at most 2% | **not built, pending** | | | `model4` |

betony4's configuration ended SIGNOFF OPEN on `model4_agreement` alone, the row of the real-number model of betony4, which is not built yet. Every other betony4 row is met. The noise row reads 82.4 uVrms at tt against 112.2 with the OTA before, because the OTAs now average 10.1 nV/rtHz over the band against 18.2. The calibrated code is 28 at tt, 7 at slow_cold and 56 at fast_hot, and 29, 30 and 29 in the three mismatch samples. Section A's outputs carry 1 pF a side, because A's OTA2, loaded only by B's input resistors, had 45.3 deg at slow_cold (design notes, section 10). Section B's margins need the outputs' 2 pF of cap_cmim a side as betony's do: unloaded, its OTA2 falls to 47.4 deg at slow_cold in the high range, and with ideal 2 pF to 54.8 deg at fast_hot in the low range (`stability4` on the same copies). The planted fault `tests/faults/qb_bits_swapped.patch`, which swaps section B's Q pins so that its codes 01 and 10 select each other's branch, was caught by `section_q_held` (+30.59% and -23.50% at tt). The datasheet, `doc/datasheet.rst` section 10, gives the figures of each corner.

## 4. Use

The project needs these tools, all of which the machine image provides: ngspice 45 with d_cosim and XSPICE, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (platform ihp-sg13g2), Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and klayout, and `signoff`, the sign-off command. `make datasheet-plots` also needs matplotlib, which CI does not install. `signoff` judges every row of the specification at each corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The three commands below work on a fresh clone.

| Command | What it does |
|---|---|
| `make layout` | Builds `build/layout/core.gds` from `layout/core.tcl` in Magic and adds EXTBlock over the rppd resistors (`layout/rppd_mark.py`). |
| `make demo` | Builds the logic and runs the whole IP at tt: power-up, calibration, then a 100 kHz sine (code, start-up time and gain printed), and the calibrated AC corner, gain and Q. |
| `make test` | Builds everything, runs the measurement tests and the logic testbench, then `signoff run` on `signoff/betony.toml`, `signoff/betony4.toml` and `signoff/core.toml` side by side on 4, 4 and 1 cores (`SHARES` in the Makefile), prints each one's output once it has ended, and prints `signoff/pending`. It fails if any of the three fails; `signoff/betony4.toml` ends SIGNOFF OPEN while its row on the pending list (the model of betony4) is unmet. |

The whole `.ci/run` on a clean clone of 1c0bcbc took 55.6 minutes on 8 cores, over the target of 35 and the aim of 30, against 37.3 minutes for the run of aa1ef6c on another machine. The table below gives each configuration's runs as that run made them, counting each run as one core for the time between its run folder's first and last files (the logic bench runs its two netlists on two). The chain that set the wall time is betony's: its rows ended after 49.1 minutes on its four cores and its planted faults, which rerun the model and logic benches, 5.8 minutes later. The same runs take longer on this machine, and the change of 1c0bcbc does not lengthen them: side by side on it, six at a time, the sources before it (5672571) and of 1c0bcbc took 530 and 529 s for `system` at tt, 277 and 287 s for `ac_high` at tt and 81 and 83 s for the `ota` bench at tt (`signoff sim`), where the CI run of aa1ef6c took 6.0 to 6.2, 2.4 to 2.8 and 0.6 to 0.8 minutes for each such run. The run of 1d5ea45, the same sources with documents changed, gave every figure to the same digits in 43.9 minutes on the same machine: betony's rows ended after 39.3 minutes and its faults 3.8 later, with `system` at 7.7 to 7.8 minutes and the `ota` samples at 0.7 to 0.9. The `ota` bench's 30 offset samples, which run its whole deck of AC and noise runs, took 52.5 of betony's run-minutes in the run of 1c0bcbc; an operating-point bench of its own for the samples would take most of that back. `signoff/pending` lists the time as `ci_time`.

| Configuration | Cores | Rows, run-minutes | Planted faults, run-minutes | Ended after | Longest runs |
|---|---|---|---|---|---|
| `signoff/betony.toml` | 4 | 194.8 | 24.5 | 54.9 min | `system` 7.9 to 8.2 min at 3 corners, `idd` 7.1, `thd_high` 6.0 to 6.2, `ac_high` 3.0 to 3.6 (18 runs, 59.9 in all), `ota` 0.8 to 2.5 (33 runs, 52.5 in all) |
| `signoff/betony4.toml` | 4 | 124.8 | 2.8 | 35.6 min | `thd4` 16.4 min, `betony4` 11.8 to 13.2 (6 runs, 73.8 in all), `idd4` 11.1, `stability4` 6.9 to 7.9 |
| `signoff/core.toml` | 1 | 8.8, with drc | 4.5 | 9.7 min | drc 3.4, `stability` 1.4 to 2.3, `miller_single_unit` 0.8 to 1.9 |

The datasheet is `doc/datasheet.rst`. The recorded runs below lie outside CI, and their results are kept in `doc/`.

| Command | What it does |
|---|---|
| `make crossings` | Runs the headroom, offset, offset_shift, ac_high and stability benches on the extracted core at the six crossings of the ranges (`sweeps/crossings.toml`), betony4's calibrated bench and `stability4` at the same crossings (`sweeps/crossings4.toml`) and one THD run of betony4 with a 300 kHz tone at slow_cold (`sweeps/thd4_near_corner.toml`), and writes `doc/crossings.rst` (`sweeps/crossings_table.py`). |
| `make mismatch` | Runs ac_high with 30 mismatch samples at tt and slow_cold on the extracted core and writes the corner and Q spread to `doc/mismatch.rst` (`sweeps/mismatch_table.py`). |
| `make power-order` | Runs the system bench with iref 5 us late against rst_n (`benches/system_iref_late.sp`). Its result is in `doc/notes.rst`. |
| `make calibration-sweep` | Calibrates the real-number model with `cal_logic` over RC from 0.74 to 1.46 of nominal and writes the corner error of both ranges, calibrated and at code 32, to `doc/calibration_sweep.rst` (`sweeps/calibration_sweep.py`). |
| `make drift` | Runs the AC response at tt with a code held (`benches/held_code.inc`, still 31, the code at tt in the sign-off run of c9b274d) at -40, 27 and 85 C on the extracted core (`sweeps/drift.toml`) and writes `doc/drift.rst` (`sweeps/drift_table.py`). |
| `make datasheet-plots` | Runs ac_high and ac_low at the three corners and the calibration trace at tt (`sweeps/datasheet.toml`), and draws `doc/ac_response.png` and `doc/calibration_transient.png` (`sweeps/datasheet_plots.py`). |

`.ci/run` installs what `make test` needs and calls it.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the compositions `core`, `section` (resistors, banks and switches of one section), `frontend` (ladder and comparator), `network`, `biquad` and `betony`, and for the fourth-order top level `biquad4` and `betony4`. `qresistor` is the Q-programmable R1 of a betony4 section. `logic.sp` is the co-simulation view of the calibration logic. |
| `rtl/` | `cal_logic` in SystemVerilog, and the wrapper that ngspice's d_cosim loads. |
| `model/` | The real-number model: `biquad_rnm` (the analog part, two integrator states and two-pole OTAs advanced by the bilinear rule) and `betony_rnm` (the IP's ports, with `cal_logic`). |
| `tb/` | Self-checking Icarus testbench of `cal_logic` with plant models of its own, the logic bench around the model (`logic_bench.sv`), and the calibration sweep's testbench. |
| `flow/` | Configuration, SDC and tracks of the stock OpenROAD flow of `cal_logic`, and `run.sh`, the flow bench. |
| `benches/` | ngspice decks of every row, their fixture, the two-run driver of the calibrated small-signal benches, the model bench (`model.py`, with its block decks and sine testbench) and the logic bench (`logic.py`); the stability driver of betony, the core and betony4, which holds codes 0, 63 and 32 and solves each case's operating point once (`held_stability.py`); for betony4 the calibration and AC includes with their figures (`betony4_post.py`), the held-code section bench (`betony4_held.py`), and the THD and supply-current decks. |
| `measure/` | Corner, gain and pole Q fit, the dominant pole pair of a section (`dominant.py`), THD over whole periods, Tian-probe phase margin. |
| `tests/` | Tests of the measurements, of the dominant-pair fit and of betony4's figures, with their inputs in `tests/cases/`, and the planted faults of the sign-off in `tests/faults/`. |
| `signoff/` | Sign-off configurations (`betony.toml` of kind models, `core.toml` of kind analog for the drawn core, `betony4.toml` of kind models for the fourth-order filter), the locked limits and the pending list. |
| `layout/` | The Magic Tcl script of the core (`core.tcl`), the drawing helpers that it sources (`draw.tcl`), `rppd_mark.py`, which adds EXTBlock over rppd, `render.py`, which draws `doc/core_layout.png`, and `own_rules.py`, the project's own count of LU.b and wide-metal spacing markers on the core's GDS. |
| `sweeps/` | Configurations and table generator of the recorded runs outside CI. |
| `doc/` | Datasheet, design review, design notes, and the recorded runs: crossings, mismatch spread, drift and calibration sweep. |
