# Venra logic on asap7

FLOW_SOURCE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME     = venra_logic
export PLATFORM        = asap7

export VERILOG_FILES   = $(FLOW_SOURCE_ROOT)/rtl/read_fifo.sv \
                         $(FLOW_SOURCE_ROOT)/rtl/trainer.sv \
                         $(FLOW_SOURCE_ROOT)/rtl/venra_logic.sv
export SDC_FILE        = $(FLOW_SOURCE_ROOT)/flow/venra_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Synthesise on the slow cells, repair at both ends
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan, placement and routing
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.40

# Pad every cell by a site. Pin access of abutted asap7 cells took 200 CPU s
# before global routing and again before detailed routing, and 15 s with it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# M6 and M7 carried under 0.3 % of the global routes
export MAX_ROUTING_LAYER = M5

# Clock tree
# Latency balancing puts the slot latch behind a chain of delay buffers, 300 ps
# after the clock gates it drives, and their gating check fails. The gated
# slot flip-flops share no path with the word_clock registers, so no latency
# is balanced between them.
export CTS_ARGS        = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# Repair hold with room for the 5 % derate that the flow leaves out. Setup
# keeps no margin, because the slot latch borrows time and its input paths
# always show zero slack, which a margin would have repaired in vain.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# Run time
export NUM_CORES       = 3
export GPL_TIMING_DRIVEN = 0
export SKIP_LAST_GASP  = 1
export SKIP_REPORT_METRICS = 1
