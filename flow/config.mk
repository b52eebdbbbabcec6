# OpenROAD-flow-scripts settings for the sequencer (platform ihp-sg13g2), read by benches/flow.py.
# The flow places and routes the project's own synthesised netlist (build/sequencer.v from
# synth/sequencer.ys). Its clock tree (five sg13g2_buf_2, from Liberty's fanout limit of 8) takes
# the place of the one clock buffer u_clk_buf that the simulated netlist keeps: the routed block
# and the simulated one differ there (listed in signoff/pending as flow_clock_tree).
# SEQ_ROOT is the project's root, set by the driver.
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(SEQ_ROOT)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/sequencer.v
export SDC_FILE            = $(SEQ_ROOT)/flow/sequencer.sdc
# the SDC again after the tree is built (SDC_FILE is unset by then)
export SEQ_SDC             = $(SEQ_ROOT)/flow/sequencer.sdc

# repair at both of the kit's Liberty corners, not at the typical one alone
export CORNERS        = slow fast
# over-fix hold by 0.1 ns so that the 5% derate of the sign-off reports keeps it positive
export HOLD_SLACK_MARGIN = 0.1

# 47 cells: a small core at a quarter utilisation leaves the router free tracks
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the tree: leaves of 8 at most, buffers every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# timing repair after the tree in POST_CTS_TCL, with the SDC re-read and the tree marked built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), layer adjustment 0.3
export MAKE_TRACKS   = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# no port buffers: the outputs drive level shifters of a few fF beside the block, and the macro
# simulates the netlist without them (each added cell leaks in hold)
export DONT_BUFFER_PORTS = 1

# fillers only: the kit's decap cells break the rules when placed this way
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# one thread: the flow runs inside sign-off beside other benches
export NUM_CORES = 1
