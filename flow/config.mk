export DESIGN_NAME = swale_cal
export PLATFORM = ihp-sg13g2

cal_root := $(abspath $(dir $(DESIGN_CONFIG))..)
cal_work := $(cal_root)/build/flow

export WORK_HOME = $(cal_work)
export VERILOG_FILES = $(cal_root)/rtl/swale_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(cal_root)/flow/swale_cal.sdc

# the flow clears SDC_FILE before clock tree synthesis; the hook reads this one
export CAL_SDC = $(SDC_FILE)

export NUM_CORES = 4
export OR_SEED = 7

# floorplan
# the power ring wants a core of 100 um, 20 um inside the die; the core's
# corner sits on the sites and on both track pitches, and it holds 27 rows
# because the floorplan snaps its lower edge up to a whole row
export DIE_AREA = 0 0 141.12 144.90
export CORE_AREA = 20.16 22.68 120.96 124.74

# run-time copies of the platform's scripts, written by flow/run.sh: tracks on
# the cells' 0.48 by 0.42 um grid, and a global routing adjustment of 0.3
export MAKE_TRACKS = $(cal_work)/platform/make_tracks.tcl
export FASTROUTE_TCL = $(cal_work)/platform/fastroute.tcl

# timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so timing is repaired after the
# SDC is read again in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(cal_root)/flow/post_cts.tcl

# the platform's decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
