# Furlet sequencer on sky130_fd_sc_hd, for the stock OpenROAD-flow-scripts Makefile

FURLET_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FURLET_ROOT := $(abspath $(FURLET_FLOW)/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = furlet_seq
export DESIGN_NICKNAME = furlet_seq
export PLATFORM = sky130hd

# the RTL is read where it stands; the flow's own slang frontend takes its SystemVerilog as written
export VERILOG_FILES = $(FURLET_ROOT)/rtl/furlet_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FURLET_FLOW)/furlet_seq.sdc

export SYNTH_ARGS = -noabc

# The kit's slowest and fastest views, so that repair sees both. They span 0 to 70 C and 1.62 V,
# but the fast one stops at 1.95 V, 30 mV short of the top of the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# port gate and count gate keep their cells and sizes. The clock tree must reach count_gate/CLK, so
# count_gate is held to dlclkp_1 by the other sizes being unusable rather than by dont_touch.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4
export PRE_FLOORPLAN_TCL = $(FURLET_FLOW)/keep_gates.tcl
export PRE_PDN_TCL = $(FURLET_FLOW)/release_gates.tcl
export POST_PDN_TCL = $(FURLET_FLOW)/keep_gates.tcl

export OR_SEED = 1
