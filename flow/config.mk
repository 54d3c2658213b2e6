export PLATFORM    = sky130hd
export DESIGN_NAME = lesgain_logic

export VERILOG_FILES = rtl/lesgain_logic.sv
export SDC_FILE      = flow/constraint.sdc

export WORK_HOME = $(abspath build/flow)

# slow and fast corners at the ends of DVDD (1.60 V hot, 1.95 V cold). The
# kit's slow Liberty stops at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# port buffers are named, because buffer_ports otherwise takes the
# clkdlybuf4s15 delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
