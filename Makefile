# ----------------------------------------------------------------------------
# Makefile   build and test of betony-biquad
# ----------------------------------------------------------------------------
CONFIG  := signoff/betony.toml
# configuration:cores, eight in all, with one more while the core's short runs last
SHARES  := signoff/betony.toml:4 signoff/betony4.toml:4 signoff/core.toml:1
RTL     := rtl/cal_logic.sv rtl/cal_logic_cosim.sv
VVP     := build/rtl/cal_logic.vvp
LOGICTB := build/rtl/cal_logic_tb.vvp
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COREGDS := build/layout/core.gds

.PHONY: all logic layout test test-measure test-logic signoff demo crossings mismatch power-order \
        calibration-sweep drift datasheet-plots clean

all: logic layout

# ============================================================================
# Logic for ngspice co-simulation (Icarus)
# ============================================================================
logic: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s cal_logic_cosim -o $@ $(RTL)

$(LOGICTB): rtl/cal_logic.sv tb/cal_logic_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s cal_logic_tb -o $@ $^

# ============================================================================
# Core layout (Magic), with EXTBlock added over rppd
# ============================================================================
layout: $(COREGDS)

$(COREGDS): layout/core.tcl layout/draw.tcl layout/rppd_mark.py
	mkdir -p $(dir $@)
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@
	$(PYTHON) layout/rppd_mark.py $@

# ============================================================================
# Tests and sign-off
# ============================================================================
test: all
	$(MAKE) test-measure
	$(MAKE) test-logic
	$(MAKE) signoff

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic: $(LOGICTB)
	vvp -n $(LOGICTB)

# The configurations run side by side, each on its own share of the cores,
# so that no run waits for another configuration to end. Each one's output
# is printed once it has ended.
signoff: all
	mkdir -p build/logs
	status=0; pids=""; \
	for share in $(SHARES); do \
	    config=$${share%:*}; \
	    signoff run $$config -j $${share#*:} > build/logs/$$(basename $$config .toml).txt 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	set -- $$pids; \
	for share in $(SHARES); do \
	    config=$${share%:*}; \
	    wait $$1 || status=1; shift; \
	    cat build/logs/$$(basename $$config .toml).txt; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Whole IP at tt: power-up, calibration, code and 100 kHz gain, then the AC corner.
# In the CI run of d101f0f the system run took 6.1 minutes at tt and ac_high 2.2.
demo: all
	@echo "demo: two runs at tt on the extracted core, about 8 minutes on one core"
	@echo "demo: 1 of 2, system: power-up, calibration by cal_logic in Icarus, then a 100 kHz sine (30 us)"
	@start=$$(date +%s); signoff sim $(CONFIG) system --corner tt; status=$$?; \
	echo "demo: system took $$(( $$(date +%s) - start )) s"; exit $$status
	@echo "demo: 2 of 2, ac_high: calibration transient (12 us), then AC at the code found"
	@start=$$(date +%s); signoff sim $(CONFIG) ac_high --corner tt --samples 0; status=$$?; \
	echo "demo: ac_high took $$(( $$(date +%s) - start )) s"; exit $$status

# ============================================================================
# Recorded runs outside CI
# ============================================================================
# Shortest block benches at the crossings of the ranges, extracted core,
# betony4's calibrated and stability benches, and betony4's THD with a tone
# near f0/3 at slow_cold
CROSSINGS := slow_cold_high,fast_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
# signoff sim exits non-zero on a missed row too; every bench still runs, the
# table marks the misses, and the target fails at the end.
crossings: all
	mkdir -p build/crossings
	status=0; for bench in headroom offset offset_shift ac_high stability; do \
	    signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        > build/crossings/$$bench.txt || { echo "crossings: $$bench exited non-zero"; status=1; }; \
	done; \
	for bench in betony4 stability4; do \
	    signoff sim sweeps/crossings4.toml $$bench --corner $(CROSSINGS) --samples 0 -j 6 \
	        > build/crossings/$$bench.txt || { echo "crossings: $$bench exited non-zero"; status=1; }; \
	done; \
	signoff sim sweeps/thd4_near_corner.toml thd4_near_corner --corner slow_cold --samples 0 \
	    > build/crossings/thd4_near_corner.txt || { echo "crossings: thd4_near_corner exited non-zero"; status=1; }; \
	$(PYTHON) sweeps/crossings_table.py build/crossings/*.txt > doc/crossings.rst || status=1; \
	exit $$status

# 30 mismatch samples of the calibrated high range at tt and slow_cold
mismatch: all
	mkdir -p build/mismatch
	signoff sim signoff/betony.toml ac_high --corner tt,slow_cold --samples 30 \
	    --out build/signoff/mismatch > build/mismatch/ac_high.txt
	$(PYTHON) sweeps/mismatch_table.py build/signoff/mismatch > doc/mismatch.rst

# Model calibrated over RC, beyond the bank at both ends, both ranges
calibration-sweep:
	$(PYTHON) sweeps/calibration_sweep.py --jobs 4 > doc/calibration_sweep.rst

# Corner drift over temperature with the tt code held, extracted core
drift: all
	mkdir -p build/drift
	signoff sim sweeps/drift.toml held_high --corner tt,tt_cold,tt_hot > build/drift/held_high.txt
	signoff sim sweeps/drift.toml held_low --corner tt,tt_cold,tt_hot > build/drift/held_low.txt
	$(PYTHON) sweeps/drift_table.py build/signoff/drift.sim.held_high build/signoff/drift.sim.held_low \
	    > doc/drift.rst

# AC responses at the three corners and the calibration transient (needs matplotlib)
datasheet-plots: all
	mkdir -p build/datasheet
	signoff sim $(CONFIG) ac_high --corner tt,slow_cold,fast_hot --samples 0 > build/datasheet/ac_high.txt
	signoff sim $(CONFIG) ac_low --corner tt,slow_cold,fast_hot --samples 0 > build/datasheet/ac_low.txt
	signoff sim sweeps/datasheet.toml calibration_trace --corner tt > build/datasheet/trace.txt
	$(PYTHON) sweeps/datasheet_plots.py

# iref 5 us late against rst_n, a broken power-up order
power-order: all
	signoff sim sweeps/power_order.toml system_iref_late --corner tt

clean:
	rm -rf build
