# hesfir_ctrl on sky130hd, read by the stock flow's Makefile as DESIGN_CONFIG

HESFIR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hesfir_ctrl
export PLATFORM = sky130hd

# The flow reads the SystemVerilog itself through its slang frontend, the reader our own synthesis
# uses, so no converted netlist stands between the RTL and the layout.
export VERILOG_FILES = $(HESFIR_FLOW)/../rtl/hesfir_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HESFIR_FLOW)/hesfir_ctrl.sdc

# corners
# The slow view (1.60 V, -40 C) is the kit's slowest at our lowest supply and sits next to our ss
# corner. Of the fast views, the cold one has the shortest register clock-to-Q, which sets the hold
# paths here.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45

# With the default 1 um margin a power strap lands beside the pins on the die's edge, and the
# router took 30 iterations to clear the spacing errors between them.
export CORE_MARGIN = 5

# One thread: the design is small, and waiting threads burn CPU on a shared machine.
export NUM_CORES = 1

# our figures, written at the end of the final report
export POST_FINAL_REPORT_TCL = $(HESFIR_FLOW)/final_figures.tcl
