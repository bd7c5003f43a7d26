FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gaincal_engine
export DESIGN_NICKNAME = gaincal
export PLATFORM = sky130hd

# the co-simulation wrapper is not product
export VERILOG_FILES = $(sort $(filter-out %/gaincal_cosim.sv,$(wildcard $(RTL_DIR)/gaincal_*.sv)))
export SYNTH_HDL_FRONTEND = slang
# abc's first pass (&fraig -x in synth's fine step) ran over 15 minutes on the correction's multiplier
# without finishing; the flow's own abc pass maps the design in under half a minute
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.40
# padded cells cut pin access and detailed routing to about half their time, at the same utilisation
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair at both ends of the library, not at the platform's typical view
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl
