# Encoder on sky130hd

export DESIGN_NAME = encoder
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/../..)
export VERILOG_FILES = $(PROJECT_DIR)/rtl/encoder.sv
export SDC_FILE = $(PROJECT_DIR)/flow/encoder/constraint.sdc

# Give ABC the period in ps, because the stock rule reads the SDC's ns as ps
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Leave the XOR and majority logic to ABC
# The stock extract_fa turns it into adder cells that ABC can't restructure, which cost 1.2 ns of setup slack here.
export ADDER_MAP_FILE =

# Fix the floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.55

# Repair at both corners
# ss_n40C_1v60 is the slower of the two 1.60 V views (temperature inversion), and ff_n40C_1v95 the faster at 1.95 V.
PDK_ROOT ?= /opt/pdk
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1

# Budget the ports from the built tree
# The stock repair after the tree runs before the SDC is read again, so it is skipped and done in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/encoder/post_cts.tcl
export ENCODER_SDC = $(SDC_FILE)
