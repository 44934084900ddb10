PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
STD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = dalsine_logic
export DESIGN_NICKNAME = dalsine_logic
export PLATFORM = sky130hd

# systemverilog through yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
	dalsine_logic.sv dalsine_search.sv dalsine_decode.sv dalsine_sync.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/dalsine_logic.sdc

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
# keeps the pdn's edge stripe and its via pads clear of the met3 pins
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65

# placement
# a site of padding on each side of every cell eases pin access, so detailed routing needs one
# search-and-repair pass fewer
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing at the slow and fast corners, repaired at both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# abc takes its target in ps, and the period that ORFS parses from the sdc is in ns
export ABC_CLOCK_PERIOD_IN_PS = 4000

# routing
# one access point a pin is enough for this cell count, and the stock minimum takes most of the
# router's time, in the pin access and in every search-and-repair pass
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 1

# finishing
# no row reads the static IR drop, so it is not analysed, and run.sh stops at the final report
# without merging the GDS, because timing and power come from the routed database and its
# extraction
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
