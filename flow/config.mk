# ============================================================================
# config.mk  ORFS design configuration of the PLL logic
# ============================================================================

PLL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export PLATFORM             = asap7
export DESIGN_NAME          = pll_ctrl
export DESIGN_NICKNAME      = pll_ctrl

export VERILOG_FILES        = $(sort $(wildcard $(PLL_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PLL_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(PLL_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNER               = WC
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES       = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN    = 20

# Setup repair fixes the worst 5% of failing paths without the last gasp.
# A run that meets setup never gets there, and one that fails costs a third
# less.
export TNS_END_PERCENT      = 5
export SKIP_LAST_GASP       = 1

# ----------------------------------------------------------------------------
# Delay chain of the lock detector
# ----------------------------------------------------------------------------
export PRE_FLOORPLAN_TCL    = $(PLL_ROOT)/flow/dont_touch.tcl

# The tree builder would buffer the PFD pulse nets ahead of the chains, which
# the chains' dont_touch forbids, so it builds the two real clocks alone.
export CTS_ARGS             = -sink_clustering_enable -repair_clock_nets \
                              -clk_nets "ref_clk div_mid"

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# Detailed routing takes most of the run, mostly in clearing end-of-line
# conflicts on M2. Spread and padded cells start it with fewer of them and
# cut its time by a fifth, and a denser floorplan took longer.
export CORE_UTILIZATION                   = 35
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 2
export PLACE_DENSITY                      = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PLL_ROOT)/flow/corner_report.tcl
