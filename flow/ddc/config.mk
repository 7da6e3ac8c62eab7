# ------------------------------------------------------------------------------
# config.mk  stock flow settings of the decimating mixer
# ------------------------------------------------------------------------------

# Every path counts from this file's own folder, found through DESIGN_CONFIG,
# so the clone can live anywhere.
DDC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
DDC_RTL_DIR  := $(abspath $(DDC_FLOW_DIR)/../../rtl)

export DESIGN_NAME = ddc
export PLATFORM    = ihp-sg13g2

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES        = $(DDC_RTL_DIR)/ddc.sv \
                              $(DDC_RTL_DIR)/ddc_rotate.sv \
                              $(DDC_RTL_DIR)/ddc_cic.sv \
                              $(DDC_RTL_DIR)/ddc_fir.sv
export VERILOG_INCLUDE_DIRS = $(DDC_RTL_DIR)
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(DDC_FLOW_DIR)/constraint.sdc

# the clock is slow, so map for area
export ABC_AREA = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# A sparse placement leaves the detailed router fewer violations to repair:
# at 30 % and a density of 0.40 it took half the CPU time it took at 70 %.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.40
export MAKE_TRACKS       = $(DDC_FLOW_DIR)/make_tracks.tcl

# Timing-driven placement buys nothing at a 549 ns period.
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL         = $(DDC_FLOW_DIR)/fastroute.tcl
export POST_DETAIL_ROUTE_TCL = $(DDC_FLOW_DIR)/route_check.tcl
export OR_SEED               = 1

# Decap cells break rule M1.b, so fill with plain fillers only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 1
