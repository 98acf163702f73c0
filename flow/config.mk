# ----------------------------------------------------------------------
# config.mk  ORFS design configuration of luazi_ctrl on asap7
# ----------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# ---------------------------------------------------------------- design
export PLATFORM           = asap7
export DESIGN_NAME        = luazi_ctrl
export DESIGN_NICKNAME    = luazi_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Synthesis maps to the slow library. Every later step repairs at both
# corners, because the platform's default corner is the fast one.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.40

# ---------------------------------------------------------------- repair
# Hold is repaired 20 ps past zero (in ps, as the platform's Liberty) so
# that the 5% derate and the one-corner timing still find it met.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10
export OR_SEED            = 1
