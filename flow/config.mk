export DESIGN_NAME     = cavsd2_cal
export DESIGN_NICKNAME = cavsd2_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CAVSD2_ROOT)/rtl/cavsd2_cal.sv
export SDC_FILE      = $(CAVSD2_ROOT)/flow/cavsd2_cal.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
