export DESIGN_NAME = sar
export PLATFORM = sky130hd

VINULL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(VINULL_FLOW)/../rtl/sar.sv)
export SDC_FILE = $(VINULL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# the nearest views to slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C)
SKY130_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
