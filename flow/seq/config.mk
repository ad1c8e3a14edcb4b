# Paths are absolute because the flow runs from its own folder (make -C).
SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE = $(SEQ_ROOT)/flow/seq/seq.sdc

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# CORNERS
# Setup is repaired against the slow Liberty and hold against the fast one. At 1.60 V these cells are
# slower cold than hot, so the slow corner is ss at -40 C. No hd Liberty goes above 1.95 V, so the
# fast corner stops 30 mV short of the 1.98 V supply.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
