export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ORCIF_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(ORCIF_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both supply ends of VDDD (1.08 V to 1.32 V)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 290 290
export CORE_AREA = 20 20 270 270
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells alone, since the PDK's DRC flags decap cells in the fill (M1.b)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
