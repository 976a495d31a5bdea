# Sequencer flow configuration

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# The energy bench's copy is built with an 8-cycle warm-up
WARMUP_CYCLES ?= 256
export VERILOG_TOP_PARAMS = WARMUP_CYCLES $(WARMUP_CYCLES)
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC is passed again under its own name.
export SEQUENCER_SDC = $(SDC_FILE)

# Timing corners
export CORNERS = slow fast

# Port buffers on the inputs only
# phase_buf buffers fclk, tx and d itself, and a buffer at each port would add skew between them.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/tracks.tcl

# Clock tree and timing repair
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# CTS crashes on the warm-up counter's generated clocks, so it is given clk alone, whose tree
# takes in the gated clocks. The ripple stages each drive one clock pin and need no tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets clk
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02

# Routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
