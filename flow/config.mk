export DESIGN_NAME     = pescal_seq
export DESIGN_NICKNAME = pescal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PESCAL_ROOT)/rtl/pescal_seq.sv
export SDC_FILE           = $(PESCAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timed at both library corners, as sign-off times it
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
