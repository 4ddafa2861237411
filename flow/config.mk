# hb_seq on the stock flow
export DESIGN_NAME = hb_seq
export PLATFORM = ihp-sg13g2

HB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Place the gate netlist that the logic bench simulates, as Yosys wrote it
export VERILOG_FILES = $(HB_ROOT)/rtl/hb_seq.sv
export SYNTH_NETLIST_FILES = $(HB_ROOT)/build/syn/hb_seq.v
export SDC_FILE = $(HB_ROOT)/flow/hb_seq.sdc

# Floorplan
# The kit's power ring needs a core of at least 100 um, 20 um inside the die, however small the logic.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Repair at both Liberty corners
# The platform carries an older revision of the kit's Liberty, with other tables; the flow takes the kit's.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Tracks on the cells' own grid
export MAKE_TRACKS = $(HB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HB_ROOT)/flow/fastroute.tcl

# Decap cells placed after routing break the rules, so fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
