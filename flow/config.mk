# leyrelock control logic on asap7

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export FLOW_INPUTS

export PLATFORM = asap7
export DESIGN_NAME = leyrelock_logic
export DESIGN_NICKNAME = leyrelock_logic

export VERILOG_FILES = $(sort $(wildcard $(FLOW_INPUTS)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_INPUTS)/leyrelock_logic.sdc

# Synthesise at the slow corner, repair and time at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# Cap the repair effort, which runs for many minutes when a constraint cannot be met
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 5

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
