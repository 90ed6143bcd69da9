# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of dll_control on ASAP7
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ---------------------------------------------------------------- design
export PLATFORM               = asap7
export DESIGN_NAME            = dll_control
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/dll_control.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# The stock flow reads the synthesis target from the SDC with a pattern that
# misses a Tcl variable, so it is set here. The half-cycle paths from the
# falling-edge flops are the longest.
export ABC_CLOCK_PERIOD_IN_PS = 1600

# ---------------------------------------------------------------- corners
# Synthesis maps to the slow library, and the repairs see both corners.
export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# ---------------------------------------------------------------- floorplan
export DIE_AREA               = 0 0 34 34
export CORE_AREA              = 2 2 32 32
export PLACE_DENSITY          = 0.65

# A free site on each side of every cell keeps the pin access of neighbours
# apart. In the flow bench each pin access pass (global and detailed route)
# then takes about 20 CPU seconds instead of 90. The padded cells fill 58.5 %
# of the core at global placement, so the density is raised from 0.60.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20

# ---------------------------------------------------------------- run
export SKIP_LAST_GASP         = 1

# ---------------------------------------------------------------- reports
# The bench times the routed layout in its own sessions, so the stage
# metrics and the drop analysis of the final step go unread.
export SKIP_REPORT_METRICS    = 1
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =
