# ridgeband_cal through the stock OpenROAD-flow-scripts on ihp-sg13g2 (run by flow/run.sh).
# Settings beyond the platform's defaults follow the tool traps met on this kit (signoff help closing).

# This file's folder, for the sources beside it; ORFS includes it from its own Makefile.
RIDGEBAND_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = ihp-sg13g2
export DESIGN_NAME = ridgeband_cal
export DESIGN_NICKNAME = ridgeband_cal

# SystemVerilog through the slang frontend built into Yosys (ORFS: read_slang with every file at once).
export VERILOG_FILES = $(abspath $(RIDGEBAND_FLOW)/../rtl/ridgeband_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RIDGEBAND_FLOW)/ridgeband_cal.sdc

# The stock flow repairs one corner unless given both: setup is repaired and reported at the slow corner
# (1.08 V, 125 C), hold at the fast one (1.32 V, -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair hold a little beyond zero, so that the derated final timing keeps a positive hold slack.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: the logic needs far less (31 flops, 2794 um^2 of cells after synthesis), but the platform's power
# ring (TopMetal1/2, 4.5 um off the core, two 5 um rings 2 um apart) wants a core of 100 um or more, 20 um
# inside the die. The core snaps to the rows: 104.6 x 102.1 um (27 rows).
export DIE_AREA  = 0 0 145 145
export CORE_AREA = 20 20 125 125

# The platform's tracks miss the cells' grid (0.48 um sites, 3.78 um rows): own tracks on that grid, and a layer
# adjustment of 0.3 for global routing (the platform's is 0.05).
export MAKE_TRACKS = $(RIDGEBAND_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(RIDGEBAND_FLOW)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 binds the tree's leaves; the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler cells without the platform's decaps (sg13g2_decap_4/8), a trap on this kit. They go in after detailed
# routing; the kit's KLayout deck found no local rule broken in the final GDS (hand run, see flow/run.sh).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Reproducible runs: fixed detailed-routing seed, two threads.
export OR_SEED = 42
export NUM_CORES = 2
