export DESIGN_NAME = mf_decoder
export PLATFORM = sky130hd

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/mf_decoder.sv
export SDC_FILE = $(FLOW_SOURCES)/mf_decoder.sdc

# FLOORPLAN
# A fixed die, because a core sized by CORE_UTILIZATION is about 12 um wide, too narrow for
# the platform's met4 straps (PDN-0185).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# CORNERS
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
