export DESIGN_NAME     = juramp_seq
export DESIGN_NICKNAME = juramp_seq
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/juramp_seq.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners outside the channel's 0-70 C, 1.7-1.9 V range at both ends
# At 1.6 V the ss cells are slower cold than hot, so the slow corner is the cold one.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55
