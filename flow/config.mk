# =============================================================================
# config.mk        OpenROAD flow settings of the sequencer
# =============================================================================

MELQUAD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SC_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(MELQUAD_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(MELQUAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The nearest views outside 1.71 V to 1.89 V on each side, both at -40 C,
# where the flip-flops are slowest at the low supply and fastest at the high.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------

# The core is drawn wider than the stock grid's strap pitch (27.2 um), so that
# at least one met4 and one met5 strap land on it.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.5
