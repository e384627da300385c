# Tuner on sky130hd

# Design
export DESIGN_NAME = tuner
export DESIGN_NICKNAME = tuner
export PLATFORM = sky130hd
export VERILOG_FILES = $(TUNER_RTL)
export SDC_FILE = $(TUNER_FLOW)/tuner.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Corners
# At 1.60 V the cold slow corner is a little slower than the hot one, and the
# cold fast corner is the faster; both lie outside the loop's 0 to 70 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The block has about 60 cells. A 60 um die leaves room for the pins and two
# straps of the stock grid in each direction.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0

# Threads
export NUM_CORES = 2

# Slack at each corner
export POST_FINAL_REPORT_TCL = $(TUNER_FLOW)/corners.tcl
