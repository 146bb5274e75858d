sequencer_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sequencer_dir)/../../rtl/wake_sequencer.sv
export SDC_FILE = $(sequencer_dir)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
# about 360 um2 of cells
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5 5 35 35
export PDN_TCL = $(sequencer_dir)/pdn.tcl
export MAKE_TRACKS = $(sequencer_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(sequencer_dir)/fastroute.tcl

# clock tree and repair
# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# fill
# decap cells placed after detailed routing are not clean on this platform, so the fill takes none
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
