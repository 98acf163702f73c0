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
export PLACE_DENSITY      = 0.50

# ---------------------------------------------------------------- placement
# One site of padding on each side keeps cells from abutting. Pin access
# then checks each cell alone and not whole rows of neighbours, which had
# taken most of its time. The padded cells fill about 42% of the core,
# hence the placement density of 0.50.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------- routing
# Global routing is kept mostly off M2, where the cells' pins are reached.
export FASTROUTE_TCL       = $(FLOW_DIR)/fastroute.tcl

# These arguments replace the platform's own, so its defaults are repeated.
# The router reuses the access points that global routing stored.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access

# ---------------------------------------------------------------- repair
# Hold is repaired 20 ps past zero (in ps, as the platform's Liberty) so
# that the 5% derate and the one-corner timing still find it met.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10
export OR_SEED            = 1
