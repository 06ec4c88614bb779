# OpenROAD-flow-scripts configuration of the kuwen_agc macro (the receiver tile's logic).
# Run by kuwen/logic_macro.py (`make logic-layout`), never inside $FLOW_HOME: WORK_HOME is
# build/pnr/kuwen_agc. The kit's own sky130_fd_sc_hd views under $PDK_ROOT replace the platform's
# copies (LIB_FILES, SC_LEF, TECH_LEF, GDS_FILES are given on the make command line there, since
# the platform's config.mk assigns them after this file).
PNR_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KUWEN_AGC := $(abspath $(PNR_DIR)/..)

export DESIGN_NAME     = kuwen_agc
export DESIGN_NICKNAME = kuwen_agc
export PLATFORM        = sky130hd

# the same Verilog as the co-simulation, read by Yosys's built-in read_slang (ORFS's slang frontend)
export VERILOG_FILES        = $(KUWEN_AGC)/rtl/kuwen_agc.v
export VERILOG_INCLUDE_DIRS = $(KUWEN_AGC)/rtl
export SYNTH_HDL_FRONTEND   = slang
# the 0-30 dB stage's bank: 6 bits per stage (the chain's width)
export VERILOG_TOP_PARAMS   = CODE_W 6

export SDC_FILE       = $(PNR_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(PNR_DIR)/pins.tcl
export PDN_TCL        = $(PNR_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = DVDD 1.8
export GND_NETS_VOLTAGES = DVSS 0.0

# The logic is a few hundred cells: the die is set by the pin edge (48 pins on the north edge)
# and by the met4 supply stripes, not by the cells; low utilisation costs nothing at 32 kHz.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 0.6
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
export SKIP_LAST_GASP   = 1
# pins 6 met2 tracks apart (2.76 um): room for the tile's router to reach each from the north
export PLACE_PINS_ARGS  = -min_distance 6 -min_distance_in_tracks
