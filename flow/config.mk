# keesar_sar on the stock flow, sky130hd
FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = keesar_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DESIGN_DIR)/../rtl/keesar_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/keesar_sar.sdc

# The stock flow takes abc's period from the SDC's text, which holds a variable in ns, so the
# period is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 62500
export ABC_AREA = 1

# timing corners
# At 1.6 V the kit's cells are slower cold than hot, so the slow corner is the cold one. Both
# files lie just outside the macro's -20 to 85 C range.
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Every control meets a kit buffer inside the macro, so ports get no buffers of their own.
export DONT_BUFFER_PORTS = 1

export PRE_DETAIL_PLACE_TCL = $(FLOW_DESIGN_DIR)/conb_padding.tcl
export PRE_CTS_TCL = $(FLOW_DESIGN_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DESIGN_DIR)/conb_padding.tcl

# floorplan
# Tap cells and the hold and clock tree buffers take the final utilisation about 8 points
# above this.
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.75
