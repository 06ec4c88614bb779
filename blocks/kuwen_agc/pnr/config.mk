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

# A fixed outline (the tile places and routes to it, whatever the logic becomes): 155.48 x 97.92 um,
# 338 sites by 36 rows; the core 314 sites by 32 rows inside a 5.5 um margin. Set by the pin edge
# (48 pins 2.76 um apart) and by the few hundred cells at about 45 % utilisation; at 32 kHz a
# sparse core costs nothing.
export DIE_AREA  = 0 0 155.48 97.92
export CORE_AREA = 5.52 5.44 149.96 92.48
export PLACE_DENSITY    = 0.55
export TNS_END_PERCENT  = 100
export SKIP_LAST_GASP   = 1
