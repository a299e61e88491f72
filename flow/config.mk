# saichop decimator on ihp-sg13g2

export DESIGN_NAME = saichop_decimator
export DESIGN_NICKNAME = saichop_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SAICHOP_ROOT)/rtl/saichop_decimator.sv
export SDC_FILE = $(SAICHOP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# Any value here replaces the flow's Kogge-Stone adder map, which the 10 MHz clock does not need, so the
# adders are mapped for area.
export SYNTH_OPERATIONS_ARGS = -noabc

# time and repair at both ends of the supply and temperature range
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um, placed 20 um inside the die.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export PLACE_DENSITY = 0.8

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# routing
# Every path has more than 20 ns of setup slack, so the repair during global routing is skipped to save its
# run time.
export SKIP_INCREMENTAL_REPAIR = 1
export MAKE_TRACKS = $(SAICHOP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SAICHOP_ROOT)/flow/fastroute.tcl
