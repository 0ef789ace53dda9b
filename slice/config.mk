# tavel_le4 flow configuration

# Project root, absolute so the flow finds the views from $(FLOW_HOME)
TAVEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export PLATFORM    = sky130hd
export DESIGN_NAME = tavel_le4

# Sources
export VERILOG_FILES = $(TAVEL_ROOT)/slice/tavel_le4.v
export SDC_FILE      = $(TAVEL_ROOT)/slice/tavel_le4.sdc

# Library views
export ADDITIONAL_LEFS = $(TAVEL_ROOT)/build/lef/tavel_cma_1.lef $(TAVEL_ROOT)/build/lef/tavel_ama1_1.lef \
                       $(TAVEL_ROOT)/build/lef/tavel_cfglat_1.lef $(TAVEL_ROOT)/build/lef/tavel_lutmx4_1.lef
export ADDITIONAL_GDS  = $(TAVEL_ROOT)/build/gds/tavel_cma_1.gds $(TAVEL_ROOT)/build/gds/tavel_ama1_1.gds \
                       $(TAVEL_ROOT)/build/gds/tavel_cfglat_1.gds $(TAVEL_ROOT)/build/gds/tavel_lutmx4_1.gds

export ADDITIONAL_LIBS = $(TAVEL_ROOT)/build/lib/tavel_tt.lib

# Work area
export WORK_HOME    = $(TAVEL_ROOT)/build/slice
export FLOW_VARIANT = base

# Name flattened instances bit0_cma and so on
export SYNTH_HIER_SEPARATOR = _

# Floorplan
# Taps are the platform's, sky130_fd_sc_hd__tapvpwrvgnd_1 every 14 um.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Leave ports unbuffered so that the carry runs straight from slice to slice
export DONT_BUFFER_PORTS = 1

# Fixed seed for the detailed router
export OR_SEED = 1
