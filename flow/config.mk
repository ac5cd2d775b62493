# ------------------------------------------------------------------------------
# config.mk  --  ORFS design configuration of kimpad_logic
# ------------------------------------------------------------------------------

KIMPAD_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
KIMPAD_ROOT := $(abspath $(KIMPAD_FLOW)..)

export DESIGN_NAME     = kimpad_logic
export DESIGN_NICKNAME = kimpad_logic
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------- sources
export VERILOG_FILES      = $(sort $(wildcard $(KIMPAD_ROOT)/logic/*.sv))
export SDC_FILE           = $(KIMPAD_FLOW)kimpad_logic.sdc
export KIMPAD_SDC         = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The platform would take the first period in the SDC, which is clk_cco's
# only by the order of the lines.
export ABC_CLOCK_PERIOD_IN_PS = 1250

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------- floorplan and place
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# ---------------------------------------------------------------- clock tree and repair
# The Liberty's fanout limit of 8 also binds the clock tree. Left to itself,
# CTS builds every level from sg13g2_buf_16, whose input and internal energy
# then dominate the clock power at the CCO rate. A leaf drives at most eight
# flops, which sg13g2_buf_4 carries within its slew and capacitance limits.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export CTS_BUF_LIST           = sg13g2_buf_4
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KIMPAD_FLOW)post_cts.tcl

# ---------------------------------------------------------------- route and fill
export MAKE_TRACKS   = $(KIMPAD_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(KIMPAD_FLOW)fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
