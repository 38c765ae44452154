# Trim decoder on ihp-sg13g2

PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))/..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = trim_decoder
export PLATFORM = ihp-sg13g2

# design sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_decoder.sdc

# repair and judge both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The decoder needs only a few hundred square microns, but the stock grid
# puts its TopMetal rings 4.5 um outside the core and its first TopMetal1
# stripe 13.6 um into it. A 60 um core with 20 um to each die edge leaves
# room for both, and the cells sit at low density with free tracks around.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3

# no clock tree to repair
export SKIP_CTS_REPAIR_TIMING = 1

# reproducible runs on a shared machine
export OR_SEED = 1
export NUM_CORES = 2
