# gain_code on sky130hd, run by flow/gain_code.tcl with PROJECT_ROOT set

export DESIGN_NAME = gain_code
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gain_code.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# slow and fast corners outside the chip's -10 to 70 C and 1.62 to 1.98 V
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The core is larger than six flops need so that it holds one met4 and one
# met5 stripe of the platform's power grid, whose pitch is 27 um.
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.40

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 1
