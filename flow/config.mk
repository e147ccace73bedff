export PLATFORM    = sky130hd
export DESIGN_NAME = sequencer

# ORFS runs from its own folder, so every project path is made absolute from this file's place.
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
CELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The lpflow cells take a second supply or a sleep input, which the one-supply netlist does not carry.
# The platform names each of them; the pattern keeps them out should that list change.
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# FLOORPLAN
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.45

# PORT BUFFERS
# Left to itself buffer_ports takes a clkdlybuf4s15_1 delay cell, which the resizer then keeps for its
# footprint, on pd and on the outputs that drive the analog switches.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# HOLD REPAIR
# CTS propagates the clocks before its repair, so the stock pass fixes hold on the built tree.
export HOLD_SLACK_MARGIN = 0.1
