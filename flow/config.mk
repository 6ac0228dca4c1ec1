export DESIGN_NAME     = rq_seq
export DESIGN_NICKNAME = rq_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RQ_ROOT)/rtl/rq_seq.sv
export SDC_FILE      = $(RQ_ROOT)/flow/rq_seq.sdc

# slow and fast corners of the core supply (1.62 to 1.98 V, 0 to 85 C), the nearest views of the kit
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100

export NUM_CORES = 2
