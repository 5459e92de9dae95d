# SAR logic on ihp-sg13g2

export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Kit libraries
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIB_FILES)
export CORNERS = slow fast

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too, so a leaf takes 8
# sinks at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair at both corners
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Filler cells
# Decap cells are kept out of the fill, which follows detailed routing, as
# the sign-off notes for this kit advise.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
