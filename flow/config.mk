# Sequencer flow configuration

export DESIGN_NAME = bocrx_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/bocrx_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timing corners
# The IP runs from 1.62 to 1.98 V and -40 to 85 C. The kit's slowest library inside that window is
# ss at 1.60 V and -40 C (cold is slower than hot at low voltage in this process), and its fastest is
# ff at 1.95 V and -40 C, the highest voltage that the kit characterises. Synthesis maps on the
# platform's typical library.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, so that the slack survives the final extraction and one-corner timing
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
