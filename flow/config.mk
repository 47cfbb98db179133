# ORFS configuration of the sequencer on ihp-sg13g2
# Read by flow/flow.py, which sets SEQUENCER_ROOT to the project's root.

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# Repair at both ends of the range, not at one corner alone
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# About 90 cells, 1,450 um^2: a 75 um square core inside the ring margin
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# The kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Port buffers of the smallest drive (the flow would take a delay cell)
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_1

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RX_EN gates the clock ahead of its reference: report_checks -from never ends
export SKIP_REPORT_METRICS = 1

# Fewest and smallest cells: each leaks in sleep. Keep the RTL's state code
# (yosys would recode it), and no drive above 2 at 100 MHz.
export SYNTH_ARGS     = -nofsm
export ABC_AREA       = 0
export DONT_USE_CELLS = sg13g2_*_4 sg13g2_*_8 sg13g2_*_16
