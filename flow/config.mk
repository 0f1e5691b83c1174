# pll_ctrl on sky130hd: OpenROAD-flow-scripts design configuration
export DESIGN_NAME = pll_ctrl
export PLATFORM    = sky130hd

# sources, read by read_slang as tests/rtl/synth.sh reads them
export PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_sync.sv $(PROJECT_DIR)/rtl/pll_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_DIR)/rtl
# the ripple-carry adder map makes KCAL's count chain miss the slow corner
export ADDER_MAP_FILE :=
# cells whose own GDS fails Magic's full DRC (licon.8a, a poly contact's overlap)
export DONT_USE_CELLS += sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# timing at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

