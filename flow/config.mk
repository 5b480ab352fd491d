# Cosal controller on sky130hd

ifeq ($(origin COSAL_ROOT), undefined)
COSAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
SKY130_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cosal_ctrl
export DESIGN_NICKNAME = cosal_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(sort $(wildcard $(COSAL_ROOT)/rtl/*.sv))
export SDC_FILE = $(COSAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full adder cells take 0.9 ns a carry at the slow corner, so the
# short subtractions are left to ABC instead.
export ADDER_MAP_FILE :=

# Timing corners
# The kit has no 125 C library. The slow library is ss_100C_1v60, because its
# supply of 1.60 V, below the specification's least 1.71 V, slows the cells
# more than the missing 25 C would, so it stands for ss at 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# A dense core keeps the clk_ctl tree short
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# Pins
export PRE_IO_PLACEMENT_TCL = $(COSAL_ROOT)/flow/pins.tcl
export PRE_RESIZE_TCL = $(COSAL_ROOT)/flow/code_ports.tcl

# Clock trees
# A clkbuf_16 root with clkbuf_8 leaves took 70 ps off the clk_ctl latency at
# the slow corner in a trial against clkbuf_16 leaves, and that latency counts
# against the code outputs' settling before ld.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -root_buf sky130_fd_sc_hd__clkbuf_16 -buf_list sky130_fd_sc_hd__clkbuf_8

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Legalisation hooks
# A conb_1 tie cell right beside some cells breaks the kit's npc.2 rule,
# which the router does not check, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(COSAL_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(COSAL_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COSAL_ROOT)/flow/tie_padding.tcl

# Fill
export USE_FILL = 1
