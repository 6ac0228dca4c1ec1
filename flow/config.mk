export DESIGN_NAME     = rq_seq
export DESIGN_NICKNAME = rq_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RQ_ROOT)/rtl/rq_seq.sv
export SDC_FILE      = $(RQ_ROOT)/flow/rq_seq.sdc

# Slow and fast corners of the core supply (1.62 to 1.98 V, 0 to 85 C), the nearest views of the kit.
# At 1.60 V the cells are slower cold than hot (temperature inversion), so the slow view is the cold one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The sampling lines are the clock gated, so the resizer counts them as clock nets and never
# repairs their slew: their port buffers must be able to drive 0.2 pF from the start.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Every line that the gated clock reaches counts as a clock net, about 400 of them. Kept on met3 and
# above they congest the block's edges, where the ports sit on met2 and met3.
export MIN_CLK_ROUTING_LAYER = met1

# the tree's default wide and spaced rule left spacing violations that the router could not clear
# on met1 and met2, and a 1 MHz clock needs no such rule
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

export CORE_UTILIZATION  = 20
export PLACE_DENSITY     = 0.45
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

export NUM_CORES = 2
