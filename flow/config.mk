export DESIGN_NAME = lasmir_out
export DESIGN_NICKNAME = lasmir_out
export PLATFORM = sky130hd

LASMIR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(LASMIR_ROOT)/rtl/lasmir_out.sv
export SDC_FILE = $(LASMIR_ROOT)/flow/lasmir_out.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The Liberty nearest the specification's slow and fast corners: ss at 1.60 V, -40 C is slower
# than ss at 100 C, and ff at 1.95 V, 100 C faster than ff at -40 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
