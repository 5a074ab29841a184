# clock_divider on sky130hd, for OpenROAD-flow-scripts

DIVIDER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(DIVIDER_DIR)/../..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = clock_divider
export DESIGN_NICKNAME = divider
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/clock_divider.sv
export SDC_FILE = $(DIVIDER_DIR)/divider.sdc
export DIVIDER_SDC = $(SDC_FILE)

# corners
# The channel is specified at ss 1.62 V (-40 and 125 C) and ff 1.98 V -40 C. The kit's nearest views are
# ss_n40C_1v60 and ss_100C_1v60 (20 mV low, and the hot one 25 C short) and ff_n40C_1v95 (30 mV low, the
# highest supply the kit has). At 1.6 V the cold view is slower in about 70 % of the delay tables, so the flow
# repairs against it and divider.sh judges both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core must be about 50 um wide and tall to hold a pair of the platform's met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.3

# clock tree and repair
# Port budgets count from the built tree, so the SDC is read again before timing repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DIVIDER_DIR)/post_cts.tcl

# fill
# Decaps go in ahead of fill, to hold the supply of the clock driver beside the analog channel.
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
                    sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 \
                    sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1
