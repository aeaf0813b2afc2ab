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

The figures below were made by `signoff run` on `signoff/betony.toml` and `signoff/core.toml` in the whole `.ci/run` on a clean clone of commit d101f0f with an empty HOME, which passed in 29.7 minutes on 8 cores with the three configurations side by side (section 4), at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every bench that holds the core simulates the core extracted by signoff from `build/layout/core.gds` (capacitance only), with the network's cells (resistors, capacitor banks, switches, ladder, comparator) as schematics with junction areas and estimated wire loads; the Netlist column says "extracted core" for these. The comparator's own benches hold no core and run on its schematic. The two layout-rule rows are counted on the drawn core's GDS by the `own_rules` bench of `signoff/betony.toml`. The model rows compare the real-number model with the transistor AC of the filter (extracted core) at code 32 in both ranges, the logic rows come from Icarus on the RTL and on a gate-level netlist of the kit's cells, and the flow rows from the stock OpenROAD flow. Each value is the worst over the corners and cases that its row names. Limits are the specification's, locked in `signoff/betony.limits.toml` and `signoff/core.limits.toml`. Every locked row is met. The items of `signoff/pending` that bear on betony are the project's own, with no locked row: block targets of the plan that are missed, and the offset of the model's calibration path. The rest are betony4's two unmet rows (section 3) and the drawn network, not built yet.

| Figure | Limit | Worst value | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Corner, high range, calibrated | 0.96 to 1.04 MHz | 1.0081 MHz (0.9948 at tt) | slow_cold | extracted core | `ac_high` |
| Corner, high range, with mismatch (5 samples a corner) | 0.96 to 1.04 MHz | 0.9897 MHz (span 0.9897 to 1.0087) | fast_hot, sample 1 | extracted core | `ac_high` |
| Corner, low range, code from the high range | 96 to 104 kHz | 101.60 kHz (99.65 at tt) | slow_cold | extracted core | `ac_low` |
| DC gain, high range | 0 +- 0.3 dB | -0.015 dB | fast_hot | extracted core | `ac_high` |
| Pole Q, high range | 0.6964 to 0.7176 | 0.7077 | fast_hot | extracted core | `ac_high` |
| THD, 0.5 Vpp differential, 100 kHz | at most -60 dBc | -103.9 dBc | fast_hot | extracted core | `thd_high` |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 84.1 uVrms | tt | extracted core | `noise_high` |
| Phase margin, differential, each OTA in place, codes 0, 63 and 32 held | at least 55 deg | 60.1 deg | fast_hot | extracted core | `stability` |
| Phase margin, differential, drawn core, codes 0, 63 and 32 | at least 55 deg | 60.1 deg | fast_hot | extracted core | `stability` (core.toml) |
| Phase margin, common mode, each OTA in place, codes 0, 63 and 32 held | at least 50 deg | 59.1 deg | fast_hot | extracted core | `stability` |
| Supply current, high range | at most 4.4 mA | 2.49 mA | tt | extracted core | `idd` |
| Supply current, low range | at most 1.2 mA | 0.62 mA | tt | extracted core | `idd` |
| Comparator offset sigma, 30 samples | at most 1.2 mV | 0.76 mV | tt | schematic | `offset` |
| Comparator trip move, OTA2 common mode +-10 mV | at most 1 mV | 0.029 mV | slow_cold | schematic | `offset_shift` |
| Input-pair tail headroom | at least 100 mV | 180.4 mV | slow_cold | extracted core | `headroom` |
| Whole IP, 100 kHz gain after power-up and calibration | 0 +- 0.3 dB | -0.020 dB (-0.010 at tt) | fast_hot | extracted core | `system` |
| Calibration finishes by itself | 1 | 1 | every corner | extracted core | `system` |
| Calibration ends with cal_error clear | 0 | 0 | every corner | extracted core | `system` |
| Start-up, supply at 90% to both output common modes within 10 mV of the vcm tap | at most 3 us | 0.31 us | slow_cold | extracted core | `system` |
| LU.b markers (own count) | 0 | 0 | no corner | drawn | `own_rules` |
| Wide-metal spacing markers (own count) | 0 | 0 | no corner | drawn | `own_rules` |
| Model corner against the transistors, worse range | at most 2% | 0.21% | fast_hot | model and extracted core | `model` |
| Model pole frequency against the transistors (own row) | at most 2% | 0.09% | fast_hot | model and extracted core | `model` |
| Model pole Q against the transistors (own row) | at most 2% | 0.32% | slow_cold | model and extracted core | `model` |
| Logic bench failures, 2414 checks on each netlist | 0 | 0 | no corner | RTL and gates | `logic` |
| Logic bench checks, both netlists (own row) | at least 4828 | 4828 | no corner | RTL and gates | `logic` |
| Noisy calibrations that set cal_error (own row) | at most 5% | 0% | no corner | RTL | `logic` |
| Logic outputs unknown after reset | 0 | 0 | no corner | RTL and gates | `logic` |
| Setup slack of `cal_logic`, slow and fast, 5% derate | at least 0 ns | 8.22 ns | slow and fast | routed | `flow` |
| Hold slack of `cal_logic`, slow and fast, 5% derate | at least 0 ns | 0.092 ns | slow and fast | routed | `flow` |
| Routing violations of `cal_logic` | 0 | 0 | no corner | routed | `flow` |
| Stretch: corner within 2% | 0.98 to 1.02 MHz | 1.0081 MHz | slow_cold | extracted core | `ac_high` |
| Stretch: THD | at most -70 dBc | -103.9 dBc | fast_hot | extracted core | `thd_high` |

The stretch row on the corner judges the three nominal runs only; all 15 mismatch samples lie within 2% (0.9897 to 1.0087 MHz). Every figure of the table is that of the CI runs of 7c5644a and a2f704a to the digits given, except the comparator's two rows, whose bench now bisects to 16 uV (0.7621 mV against 0.7633, and 0.029 mV against 0.028, design notes, section 11). Between those runs and this one the bench clock became XSPICE's square source, the co-simulation tick 1 ns with a 2 ns output delay, the phase margins held codes with no calibration, and the supply runs shorter (design notes, section 11). The calibrated code is 31 at tt, 9 at slow_cold and 57 at fast_hot; the system bench found 10 at slow_cold. The start-up reads 0.07 us at tt and zero at fast_hot, where both common modes are within 10 mV of the vcm tap before the supply reaches 90%. In the same run the drawn core passed drc, lvs and pex in `signoff/core.toml`, and both configurations ended SIGNOFF PASS. The six planted faults of the two configurations were caught: the layout fault `tests/faults/missing_tie.patch` by the LU.b row (25 markers), each Miller capacitor drawn as one cmim unit where it needs two (`tests/faults/miller_single_unit.patch`) by the core's differential phase margin (41.9 deg against 55, at fast_hot), the reversed C1 trim bus `tests/faults/c1_bus_reversed.patch` by the model's pole-frequency row (6.49 to 6.54%), the R1 given R's values `tests/faults/r1_copied.patch` by the model agreement row (14.7 to 14.8%), the shifted trial bit `tests/faults/trial_bit_shift.patch` by the logic bench (94 failures), and the upper check ramp at k + 1 (`tests/faults/upper_check_next_code.patch`) by `logic_noisy_error` (15.62% of the noisy calibrations set cal_error). The logic bench judges the code exactly against the plant's threshold, checks the sample pulse and the outputs after calibration, and runs calibrations with a noisy comparator. The clone had no `../shared/lock` beside it, so the lock check read not applicable there; `signoff lock` in the work tree gives LOCK PASS. The datasheet, `doc/datasheet.rst`, gives the figures of each corner. The mismatch spread of the calibrated corner over 30 samples at tt and slow_cold (the command of `make mismatch` with -j 7, on the sources of 3fa1e3a, extracted core) is in `doc/mismatch.rst`: corner sigma 7.4 kHz at tt and 6.9 kHz at slow_cold, worst 1.0178 and 1.0179 MHz, with every sample's operating point found. The crossings of the ranges (`make crossings` at a41dde7, extracted core) are in `doc/crossings.rst`: every figure met its row, and the least differential phase margin is 58.12 deg at ss, 1.08 V, 85 C with bcs passives.

The core (29511 um2) is drawn by `layout/core.tcl` from the kit's device generators, with OTA1 and OTA2 mirrored about the bias column and each MIM column at the outer edge. Each OTA's input pair and its NMOS fold sinks are common-centroid arrays with end dummies, and its two outputs are wired alike. The drawing helpers (rectangles, vias, device rows, ties, pins, MIM plates) are in `layout/draw.tcl`, which every cell script sources. The four 190 um sense resistors are single rppd devices in rows under the core. The picture below is made by `layout/render.py` from `build/layout/core.gds`.

![Core layout](doc/core_layout.png)

## 3. betony4, the fourth-order filter

`betony4` is a second top cell beside `betony`: two Tow-Thomas sections in cascade make a fourth-order low-pass, and each section's Q is set by a 2-bit code on its own pins, qa[1:0] for section A (input) and qb[1:0] for section B (output, which drives the ADC's 2 pF per side). Its other ports are those of `betony`. Both sections have the same pole frequency, so one calibration of section B's lossless integrator sets the one 6-bit code that drives all four capacitor banks in both ranges. Each section is the drawn core (extracted in every bench) with a `section` cell (R2, R3, R4, both banks, selector and reset switches) and a `qresistor` cell (R1); one `frontend` cell (ladder and comparator), one `calresistor` cell and one `cal_logic` serve both. Section A's cal and reset are tied low, so its loop stays closed while B is calibrated. The iref port takes 20 uA: both cores' iref inputs are diode-connected, and one 10 uA source into both would give each about 5 uA and halve every OTA current. The main mode is Butterworth with the high Q first, qa = 11 and qb = 01, so that the low-Q section filters the high-Q section's peaked noise (design review finding 18).

```
 qa[1:0] --> R1 of A                              qb[1:0] --> R1 of B
              |                                                |
 inp/inn --> [ core A | section A | R1 ] --ap/an--> [ core B | section B | R1 ] --+--> outp/outn
              ^ code c[5:0]                          ^ code c[5:0], cal, reset     |    2 pF each
              |                                      |                            v
 vref --> frontend: ladder (+ calresistor) -- taps --> R2 of B  comparator <-----+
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

A section's Q and pole frequency are those of its dominant pole pair, from `measure/dominant.py`, which fits 1/H as a cubic up to three times the -90 deg point, so that the OTAs' extra poles are not read as Q (design review finding 19). Section A is fitted from the input to its own output, section B from A's output to the filter's output. `betony`'s locked rows keep the plain second-order fit, and `ac_high` prints the dominant pair beside it.

The code sets R2 C in proportion to the ladder's ratio of ramp drive to threshold, which was set for betony's -3 dB corner. betony's R1 is predistorted for the plain second-order fit, so at its calibrated code its dominant pair has Q 0.688 and its -3 dB corner lies 2.7% under the pair's pole frequency (`ac_high` at tt, schematic core); betony4's corner lies on its pairs' pole frequency. On betony's ratio alone betony4 calibrated 1.7% high at tt and 3.0% high at slow_cold (CI run of 8756e6b, design review finding 23). `calresistor` shunts the two ladder units between the drive and threshold taps with 31.9 kOhm of rppd each, which raises the drive against the threshold by 1.8% in betony4 alone and puts its corner beside betony's: code 33 and 1.0002 MHz at tt against betony's code 30 and 0.9974 MHz on the bank of 7.56 pF (`betony4` and `ac_high` at tt, schematic core, OTA of 119 MHz). The rise puts betony4 two to three codes above betony at every corner, which the re-centred bank takes (design notes, section 4). The front end brings its threshold taps out for the shunts, and betony leaves them open.

The figures below come from `signoff run signoff/betony4.toml` in the CI run of d101f0f (section 2), with the corners of the lock written in `signoff/betony4.toml`. The benches simulate the extracted core in both sections, with the network's cells as schematics; the Netlist column says "extracted core" for these. The `betony4` bench runs one calibration transient with `cal_logic` per corner and mismatch sample, then every AC case and the noise from that code. `stability4` holds codes 0, 63 and 32 with no calibration, and `betony4_held` sweeps both sections at every Q code in the high range at code 32 held, with no calibration.

| Figure | Limit | Worst value | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Corner, high range, calibrated, Butterworth code | 0.96 to 1.04 MHz | 1.0202 MHz (1.0087 at tt, 1.0068 at fast_hot) | slow_cold | extracted core | `betony4` |
| Corner, high range, with mismatch (3 samples at tt) | 0.96 to 1.04 MHz | 1.0164 MHz (span 0.9920 to 1.0164) | tt, sample 1 | extracted core | `betony4` |
| Corner, low range, code from the high range | 96 to 104 kHz | 101.70 kHz (99.90 at tt, 99.70 at fast_hot) | slow_cold | extracted core | `betony4` |
| DC gain, both ranges | 0 +- 0.3 dB | -0.033 dB | fast_hot, low range | extracted core | `betony4` |
| Gain at 10 times the corner, both ranges | at most -72 dB | -79.6 dB | fast_hot, high range | extracted core | `betony4` |
| Calibration ends with cal_error clear | 0 | 0 | every corner | extracted core | `betony4` |
| Each section's dominant-pair Q against its code, every code, both ranges | within 1.5% | -0.37% (section A, code 11, high range) | fast_hot | extracted core | `betony4` |
| Each section's pole frequency against 1 MHz or 100 kHz, every code, both ranges | within 4% | +2.32% (section B, code 00, high range) | slow_cold | extracted core | `betony4` |
| Each section's dominant-pair Q against its code, every code, high range, code 32 held (own row for the planted fault) | within 1.5% | -0.026% | tt | extracted core | `betony4_held` |
| THD, 0.5 Vpp differential, 100 kHz, high range | at most -60 dBc | -108.5 dBc | tt | extracted core | `thd4` |
| Output noise, 1 kHz to 1 MHz, high range | at most 100 uVrms | **112.2 uVrms, unmet, pending** | tt | extracted core | `betony4` |
| Supply current, high range, after calibration | at most 8.8 mA | 4.98 mA | tt | extracted core | `idd4` |
| Supply current, low range, after calibration | at most 2.4 mA | 1.24 mA | tt | extracted core | `idd4` |
| Phase margin, differential, each of the four OTAs in place, Q codes 00 and 11 | at least 55 deg | 57.4 deg (section A's OTA2, high range, code 63) | slow_cold | extracted core | `stability4` |
| Phase margin, common mode, each of the four OTAs in place, Q codes 00 and 11 | at least 50 deg | 56.2 deg (section B's OTA1, low range, code 63) | fast_hot | extracted core | `stability4` |
| Model against the transistors | at most 2% | **not built, pending** | | | `model4` |

Every betony4 figure of the table is the one that the CI run of a2f704a read, to the digits given, and betony4's configuration ended SIGNOFF OPEN on the two rows of `signoff/pending`. Every betony4 row is met except those two. The noise row reads 112.2 uVrms; by the device noise densities that the bench writes, the OTAs give 90.8 uVrms of it (section B 73.9, section A 52.7, mostly flicker) and the resistors and switches 65.9, so its cure is quieter OTAs (14 nV/rtHz or less over the band, `ota_noise` on the pending list), not built yet. The real-number model of betony4 (`model4`) is not built yet either. The calibrated code is 32 at tt, 10 at slow_cold and 59 at fast_hot, and 31, 34 and 33 in the three mismatch samples. The planted fault `tests/faults/qb_bits_swapped.patch`, which swaps section B's Q pins so that its codes 01 and 10 select each other's branch, was caught by `section_q_held` (+30.64% at code 01 and -23.47% at code 10, at tt) in 1.1 minutes; the CI runs before aimed it at `corner4_high_typical`, a calibrated run of some 10 minutes (1.1246 MHz at tt). The datasheet, `doc/datasheet.rst` section 10, gives the figures of each corner.

## 4. Use

The project needs these tools, all of which the machine image provides: ngspice 45 with d_cosim and XSPICE, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (platform ihp-sg13g2), Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and klayout, and `signoff`, the sign-off command. `make datasheet-plots` also needs matplotlib, which CI does not install. `signoff` judges every row of the specification at each corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The three commands below work on a fresh clone.

| Command | What it does |
|---|---|
| `make layout` | Builds `build/layout/core.gds` from `layout/core.tcl` in Magic and adds EXTBlock over the rppd resistors (`layout/rppd_mark.py`). |
| `make demo` | Builds the logic and runs the whole IP at tt: power-up, calibration, then a 100 kHz sine (code, start-up time and gain printed), and the calibrated AC corner, gain and Q. |
| `make test` | Builds everything, runs the measurement tests and the logic testbench, then `signoff run` on `signoff/betony.toml`, `signoff/betony4.toml` and `signoff/core.toml` side by side on 4, 4 and 1 cores (`SHARES` in the Makefile), prints each one's output once it has ended, and prints `signoff/pending`. It fails if any of the three fails; `signoff/betony4.toml` ends SIGNOFF OPEN while its two rows on the pending list are unmet. |

The whole `.ci/run` on a clean clone of d101f0f took 29.7 minutes on 8 cores, against an aim of 30 and 59 minutes for the CI run of a2f704a. The table below gives each configuration's runs as that run made them, counting each run as one core for the time between its run folder's first and last files (the logic bench runs its two netlists on two). The chain that set the wall time is betony's: its rows ended after 25.5 minutes on its four cores and its planted faults, which rerun the model and logic benches, 3.5 minutes later. betony4's longest run is its calibrated bench at slow_cold (10.9 minutes), and its configuration ended at 27.2 minutes. The margin is thin, so a run on a busier machine can pass 30 minutes. A second whole `.ci/run` on a clean clone of 464e81a, whose benches differ only in the drivers' shared reading of signoff's environment, passed in 27.6 minutes and wrote each configuration's `values.csv` byte for byte as the run of d101f0f.

| Configuration | Cores | Rows, run-minutes | Planted faults, run-minutes | Ended after | Longest runs |
|---|---|---|---|---|---|
| `signoff/betony.toml` | 4 | 98.9 | 14.5 | 29.0 min | `system` 6.1 min each at 3 corners, `thd_high` 4.4, `ac_high` 2.2 to 2.5 (18 runs, 41.3 in all) |
| `signoff/betony4.toml` | 4 | 98.9 | 1.1 | 27.2 min | `thd4` 12.6 min, `betony4` 8.9 to 10.9 (6 runs, 57.3 in all), `idd4` 8.3, `stability4` 6.1 to 6.8 |
| `signoff/core.toml` | 1 | 6.8, with drc | 4.2 | 5.5 min | `drc` 2.1 min, `stability` 0.9 to 1.9 |

The datasheet is `doc/datasheet.rst`. The recorded runs below lie outside CI, and their results are kept in `doc/`.

| Command | What it does |
|---|---|
| `make crossings` | Runs the headroom, offset, offset_shift, ac_high and stability benches on the extracted core at the six crossings of the ranges (`sweeps/crossings.toml`) and writes `doc/crossings.rst` (`sweeps/crossings_table.py`). |
| `make mismatch` | Runs ac_high with 30 mismatch samples at tt and slow_cold on the extracted core and writes the corner and Q spread to `doc/mismatch.rst` (`sweeps/mismatch_table.py`). |
| `make power-order` | Runs the system bench with iref 5 us late against rst_n (`benches/system_iref_late.sp`). Its result is in `doc/notes.rst`. |
| `make calibration-sweep` | Calibrates the real-number model with `cal_logic` over RC from 0.74 to 1.46 of nominal and writes the corner error of both ranges, calibrated and at code 32, to `doc/calibration_sweep.rst` (`sweeps/calibration_sweep.py`). |
| `make drift` | Runs the AC response at tt with code 31 held at -40, 27 and 85 C on the extracted core (`sweeps/drift.toml`) and writes `doc/drift.rst` (`sweeps/drift_table.py`). |
| `make datasheet-plots` | Runs ac_high and ac_low at the three corners and the calibration trace at tt (`sweeps/datasheet.toml`), and draws `doc/ac_response.png` and `doc/calibration_transient.png` (`sweeps/datasheet_plots.py`). |

`.ci/run` installs what `make test` needs and calls it.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the compositions `core`, `section` (resistors, banks and switches of one section), `frontend` (ladder and comparator), `network`, `biquad` and `betony`, and for the fourth-order top level `biquad4` and `betony4`. `qresistor` is the Q-programmable R1 of a betony4 section, and `calresistor` the shunts that set betony4's calibration ratio. `logic.sp` is the co-simulation view of the calibration logic. |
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
