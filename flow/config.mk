# ----------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for cal_logic
# ----------------------------------------------------------------------------
export DESIGN_NAME     = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BETONY_ROOT)/rtl/cal_logic.sv
export SDC_FILE      = $(BETONY_ROOT)/flow/cal_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# The stock flow repairs only the corners it is given, so both go in.
export CORNERS        = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# clock tree
# The kit's cells allow a fanout of 8, the clock tree's leaves included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cells' grid
export MAKE_TRACKS   = $(BETONY_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BETONY_ROOT)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# the SDC's 20 ns clock period, for Yosys-ABC's mapping
export ABC_CLOCK_PERIOD_IN_PS = 20000

# the kit's latch and AND gate for the clock gate
export VERILOG_DEFINES = -D BETONY_CELLS
