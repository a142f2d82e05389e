# haush_ctrl through the stock sky130hd flow at its slow and fast corners
export DESIGN_NAME = haush_ctrl
export DESIGN_NICKNAME = haush_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(HAUSH_ROOT)/rtl/haush_ctrl.sv
export VERILOG_DEFINES = -D HAUSH_KIT_CELLS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HAUSH_ROOT)/flow/haush_ctrl.sdc

KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 190 110
export CORE_AREA = 5 5 185 105
export PLACE_DENSITY = 0.30
export HOLD_SLACK_MARGIN = 0.1

# The clock keeps running in power-down up to each copy's clock gate. The stock
# choice of clkbuf_16 there came to about 13 uW in OpenSTA's power report with
# the ff 100 C Liberty at 5 MHz, so the tree is built from small buffers.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export SETUP_SLACK_MARGIN = 0.2

# supply pins of the filter, and each copy in its own strip
export POST_PDN_TCL = $(HAUSH_ROOT)/flow/filter_power.tcl
export POST_GLOBAL_PLACE_TCL = $(HAUSH_ROOT)/flow/copies.tcl

export NUM_CORES ?= 3
export OR_SEED = 1
