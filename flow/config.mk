FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/decoder.sv
export SDC_FILE = $(FLOW_DIR)/decoder.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this copy of the path.
export DECODER_SDC = $(SDC_FILE)

# SYNTHESIS
# ABC reads the period from the SDC in picoseconds when left unset, which gives it 5 ps here.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# The kit's flip-flops with asynchronous set are 0.3 to 0.7 ns slower from clock to output at
# slow than dfrtn_1. Without them the bits that reset to 1 map onto dfrtn_1 with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbbn_* sky130_fd_sc_hd__dfbbp_*

# CORNERS
# The kit's Liberty nearest the locked corners: ss at -40 C and 1.60 V for slow (1.62 V locked),
# ff at 100 C and 1.95 V for fast (125 C and 1.98 V locked), since the kit has no 125 C view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN AND PLACEMENT
# The die holds one met4 and one met5 strap of the kit's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# Every output drives a kit buf_2 in the converter, so only the inputs get port buffers.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# CLOCK TREE
# No dummy load, which would stay on the root buffer's net once the hook removes the leaf buffers.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
