# The stock OpenROAD flow (ORFS, platform sky130hd) on the channel's logic,
# rtl/skim_ctrl.sv. flow/run.py runs it with WORK_HOME under build/flow/, so
# nothing it makes lands in the source tree.
ifndef SKIM_ROOT
export SKIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif

export DESIGN_NAME     = skim_ctrl
export DESIGN_NICKNAME = skim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SKIM_ROOT)/rtl/skim_ctrl.sv
# SystemVerilog (logic, always_ff, sized casts, a generate loop): yosys's
# built-in slang front end reads it as the simulators do.
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(SKIM_ROOT)/flow/skim_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs; this name carries it there.
export SKIM_SDC = $(SKIM_ROOT)/flow/skim_ctrl.sdc

# About 250 cells: a small core, loosely filled so that routing is easy.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Repair at both corners, not at the platform's one typical Liberty. The
# channel runs at 1.62 to 1.98 V and 0 to 70 C: the kit's ss 1.60 V 100 C and
# ff 1.95 V -40 C views bracket that range (no view is made at 1.98 V).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is the only tight check at a 62.5 us period: repair it with margin.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing repair after the tree is built, with the SDC read again so that its
# port budgets count from the built tree (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SKIM_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks the kit's npc.2 rule: pad it before each
# legalisation (detailed placement, the tree's, and global routing's repair).
export PRE_DETAIL_PLACE_TCL = $(SKIM_ROOT)/flow/pad_conb.tcl
export PRE_CTS_TCL          = $(SKIM_ROOT)/flow/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SKIM_ROOT)/flow/pad_conb.tcl

# The worst slack at each corner into the flow's reports (6_corners.rpt).
export POST_FINAL_REPORT_TCL = $(SKIM_ROOT)/flow/corners.tcl
