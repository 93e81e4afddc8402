export DESIGN_NAME = topqcal_logic
export DESIGN_NICKNAME = topqcal_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(TOPQCAL_ROOT)/rtl/,topqcal_logic.sv reset_wait.sv shaping_search.sv baseline_search.sv)
export SDC_FILE = $(TOPQCAL_ROOT)/flow/constraint.sdc

# TIMING CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
