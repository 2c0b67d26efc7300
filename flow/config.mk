# OLECS sequencer on sky130hd
export DESIGN_NAME = olecs_sequencer
export DESIGN_NICKNAME = olecs_sequencer
export PLATFORM = sky130hd

OLECS_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(OLECS_FLOW_DIR)/../rtl/olecs_sequencer.sv)
export SDC_FILE = $(OLECS_FLOW_DIR)/constraint.sdc

# The flow hands the SDC's period (20, in ns) to abc, which reads it in ps,
# so the target is given here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Yosys's generic abc pass is skipped. The flow's own abc run still maps the
# logic to the library.
export SYNTH_ARGS = -noabc

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# run
export NUM_CORES = 2
export OR_SEED = 1
