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

The figures below were made by `signoff run` on `signoff/betony.toml` and `signoff/core.toml` in `.ci/run` on a clean clone of commit 18168e8 with an empty HOME (the whole run, with `signoff/betony4.toml` of section 3, took CI_MINUTES minutes on 8 cores), at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Every bench that holds the core simulates the core extracted by signoff from `build/layout/core.gds` (capacitance only), with the network's cells (resistors, capacitor banks, switches, ladder, comparator) as schematics with junction areas and estimated wire loads; the Netlist column says "extracted core" for these. The comparator's own benches hold no core and run on its schematic. The two layout-rule rows are counted on the drawn core's GDS by the `own_rules` bench of `signoff/betony.toml`. The model rows compare the real-number model with the transistor AC of the filter (extracted core) at code 32 in both ranges, the logic rows come from Icarus on the RTL and on a gate-level netlist of the kit's cells, and the flow rows from the stock OpenROAD flow. Each value is the worst over the corners and cases that its row names. Limits are the specification's, locked in `signoff/betony.limits.toml` and `signoff/core.limits.toml`. Every locked row is met. The items of `signoff/pending` that bear on betony are the project's own, with no locked row: block targets of the plan that are missed, and the offset of the model's calibration path. The rest are betony4's two unmet rows (section 3) and the drawn network, not built yet.

| Figure | Limit | Worst value | Where | Netlist | Bench |
|---|---|---|---|---|---|
| Corner, high range, calibrated | 0.96 to 1.04 MHz | 1.0081 MHz (0.9948 at tt) | slow_cold | extracted core | `ac_high` |
| Corner, high range, with mismatch (5 samples a corner) | 0.96 to 1.04 MHz | 0.9897 MHz (span 0.9897 to 1.0087) | fast_hot, sample 1 | extracted core | `ac_high` |
| Corner, low range, code from the high range | 96 to 104 kHz | 101.60 kHz (99.65 at tt) | slow_cold | extracted core | `ac_low` |
| DC gain, high range | 0 +- 0.3 dB | -0.015 dB | fast_hot | extracted core | `ac_high` |
| Pole Q, high range | 0.6964 to 0.7176 | 0.7077 | fast_hot | extracted core | `ac_high` |
| THD, 0.5 Vpp differential, 100 kHz | at most -60 dBc | -103.9 dBc | fast_hot | extracted core | `thd_high` |
| Output noise, 1 kHz to 1 MHz | at most 100 uVrms | 84.1 uVrms | tt | extracted core | `noise_high` |
| Phase margin, differential, each OTA in place | at least 55 deg | 60.1 deg | fast_hot | extracted core | `stability` |
| Phase margin, differential, drawn core, codes 0, 63 and 32 | at least 55 deg | 60.1 deg | fast_hot | extracted core | `stability` (core.toml) |
| Phase margin, common mode, each OTA in place | at least 50 deg | 59.1 deg | fast_hot | extracted core | `stability` |
| Supply current, high range | at most 4.4 mA | 2.49 mA | tt | extracted core | `idd` |
| Supply current, low range | at most 1.2 mA | 0.62 mA | tt | extracted core | `idd` |
| Comparator offset sigma, 30 samples | at most 1.2 mV | 0.76 mV | tt | schematic | `offset` |
| Comparator trip move, OTA2 common mode +-10 mV | at most 1 mV | 0.028 mV | slow_cold | schematic | `offset` |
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

The stretch row on the corner judges the three nominal runs only; all 15 mismatch samples lie within 2% (0.9897 to 1.0087 MHz). These samples are not those of the CI run of c9b274d (0.9905 to 1.0084 MHz): splitting the network into section and front-end cells changed the order of the devices in the netlist, and with a fixed seed ngspice draws each device's mismatch in that order. Every nominal figure of betony is the same as in that run to the digits printed (design notes, section 9). The calibrated code is 31 at tt, 9 at slow_cold and 57 at fast_hot. The start-up reads 0.07 us at tt and zero at fast_hot, where both common modes are within 10 mV of the vcm tap before the supply reaches 90%. In the same run the drawn core passed drc, lvs and pex in `signoff/core.toml`, and both configurations ended SIGNOFF PASS. The six planted faults of the two configurations were caught: the layout fault `tests/faults/missing_tie.patch` by the LU.b row (25 markers), each Miller capacitor drawn as one cmim unit where it needs two (`tests/faults/miller_single_unit.patch`) by the core's differential phase margin (41.9 deg against 55, at fast_hot), the reversed C1 trim bus `tests/faults/c1_bus_reversed.patch` by the model's pole-frequency row (6.49 to 6.54%), the R1 given R's values `tests/faults/r1_copied.patch` by the model agreement row (14.7 to 14.8%), the shifted trial bit `tests/faults/trial_bit_shift.patch` by the logic bench (94 failures), and the upper check ramp at k + 1 (`tests/faults/upper_check_next_code.patch`) by `logic_noisy_error` (15.62% of the noisy calibrations set cal_error). The logic bench judges the code exactly against the plant's threshold, checks the sample pulse and the outputs after calibration, and runs calibrations with a noisy comparator. The clone had no `../shared/lock` beside it, so the lock check read not applicable there; `signoff lock` in the work tree gives LOCK PASS. The datasheet, `doc/datasheet.rst`, gives the figures of each corner. The mismatch spread of the calibrated corner over 30 samples at tt and slow_cold (the command of `make mismatch` with -j 7, on the sources of 3fa1e3a, extracted core) is in `doc/mismatch.rst`: corner sigma 7.4 kHz at tt and 6.9 kHz at slow_cold, worst 1.0178 and 1.0179 MHz, with every sample's operating point found. The crossings of the ranges (`make crossings` at a41dde7, extracted core) are in `doc/crossings.rst`: every figure met its row, and the least differential phase margin is 58.12 deg at ss, 1.08 V, 85 C with bcs passives.

The core (29511 um2) is drawn by `layout/core.tcl` from the kit's device generators, with OTA1 and OTA2 mirrored about the bias column and each MIM column at the outer edge. The four 190 um sense resistors are single rppd devices in rows under the core. The picture below is made by `layout/render.py` from `build/layout/core.gds`.

![Core layout](doc/core_layout.png)

## 4. Use

The project needs these tools, all of which the machine image provides: ngspice 45 with d_cosim and XSPICE, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` (platform ihp-sg13g2), Magic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest and klayout, and `signoff`, the sign-off command. `make datasheet-plots` also needs matplotlib, which CI does not install. `signoff` judges every row of the specification at each corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

The three commands below work on a fresh clone.

| Command | What it does |
|---|---|
| `make layout` | Builds `build/layout/core.gds` from `layout/core.tcl` in Magic and adds EXTBlock over the rppd resistors (`layout/rppd_mark.py`). |
| `make demo` | Builds the logic and runs the whole IP at tt: power-up, calibration, then a 100 kHz sine (code, start-up time and gain printed), and the calibrated AC corner, gain and Q. |
| `make test` | Builds everything, runs the measurement tests and the logic testbench, then `signoff run` on `signoff/betony.toml`, `signoff/core.toml` and `signoff/betony4.toml`, and prints `signoff/pending`. It fails if any of the three fails; `signoff/betony4.toml` ends SIGNOFF OPEN while its two rows on the pending list are unmet. |

The datasheet is `doc/datasheet.rst`. The recorded runs below lie outside CI, and their results are kept in `doc/`.

| Command | What it does |
|---|---|
| `make crossings` | Runs the headroom, offset, ac_high and stability benches on the extracted core at the six crossings of the ranges (`sweeps/crossings.toml`) and writes `doc/crossings.rst` (`sweeps/crossings_table.py`). |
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
| `benches/` | ngspice decks of every row, their fixture, the two-run driver of the calibrated small-signal benches, the model bench (`model.py`, with its block decks and sine testbench) and the logic bench (`logic.py`); for betony4 the calibration and AC includes with their figures (`betony4_post.py`), the stability bench from saved operating points (`stability4.py`), and the THD and supply-current decks. |
| `measure/` | Corner, gain and pole Q fit, the dominant pole pair of a section (`dominant.py`), THD over whole periods, Tian-probe phase margin. |
| `tests/` | Tests of the measurements, of the dominant-pair fit and of betony4's figures, with their inputs in `tests/cases/`, and the planted faults of the sign-off in `tests/faults/`. |
| `signoff/` | Sign-off configurations (`betony.toml` of kind models, `core.toml` of kind analog for the drawn core, `betony4.toml` of kind models for the fourth-order filter), the locked limits and the pending list. |
| `layout/` | The Magic Tcl script of the core (`core.tcl`), `rppd_mark.py`, which adds EXTBlock over rppd, `render.py`, which draws `doc/core_layout.png`, and `own_rules.py`, the project's own count of LU.b and wide-metal spacing markers on the core's GDS. |
| `sweeps/` | Configurations and table generator of the recorded runs outside CI. |
| `doc/` | Datasheet, design review, design notes, and the recorded runs: crossings, mismatch spread, drift and calibration sweep. |
