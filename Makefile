# ----------------------------------------------------------------------------
# Makefile   build and test of betony-biquad
# ----------------------------------------------------------------------------
CONFIG  := signoff/betony.toml
RTL     := rtl/cal_logic.sv rtl/cal_logic_cosim.sv
VVP     := build/rtl/cal_logic.vvp
LOGICTB := build/rtl/cal_logic_tb.vvp
PYTHON  ?= python3

.PHONY: all logic test test-measure test-logic signoff demo clean

all: logic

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

signoff: all
	signoff run $(CONFIG); status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# Whole IP at tt: power-up, calibration, code and 100 kHz gain, then the AC corner
demo: all
	signoff sim $(CONFIG) system --corner tt
	signoff sim $(CONFIG) ac_high --corner tt --samples 0

clean:
	rm -rf build
