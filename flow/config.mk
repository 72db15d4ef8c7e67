# config.mk: opabias_sar (the SAR trim search, rtl/opabias_sar.sv) on sky130_fd_sc_hd
# through OpenROAD-flow-scripts ($FLOW_HOME). Run it with flow/flow.sh (make flow).
#
# Corners as the tool notes ask ('signoff help closing', Every kit and sky130hd): the
# stock flow repairs setup at slow and hold at fast; typ only adds the power report at
# the datasheet's typical conditions (tt, 1.80 V, 25 C).

OPABIAS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
OPABIAS_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = opabias_sar
export DESIGN_NICKNAME = opabias_sar
export PLATFORM        = sky130hd

export VERILOG_FILES = $(OPABIAS_ROOT)/rtl/opabias_sar.sv
export SDC_FILE      = $(OPABIAS_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by clock tree synthesis; the tree's Tcl reads the SDC by this name.
export OPABIAS_SDC   = $(OPABIAS_ROOT)/flow/constraint.sdc
# 200 ns; the stock rule would pass 200 (read as ps) to ABC.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# One thread everywhere: the flow runs in CI beside the ngspice benches.
export NUM_CORES = 1

# Slow: ss, 1.60 V, -40 C, the kit's view nearest the specification's ss_cold (1.62 V)
# and below it; at 1.60 V the cold view is the slower one (setup slack 96.29 ns against
# 96.84 at ss 100 C on the same routed block). Fast: ff, 1.95 V, -40 C, the kit's
# fastest view (no 1.98 V view exists; hold 0.297 ns against 0.302 at ff 100 C).
export CORNERS        = slow fast typ
export SLOW_LIB_FILES = $(OPABIAS_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(OPABIAS_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYP_LIB_FILES  = $(OPABIAS_LIBS)/sky130_fd_sc_hd__tt_025C_1v80.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets follow the tree: the stock repair after the tree is skipped and done
# again in cts_post.tcl, after the SDC is read once more with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OPABIAS_ROOT)/flow/cts_post.tcl

# conb_1 beside some cells breaks npc.2: pad it before each legalisation.
export PRE_DETAIL_PLACE_TCL            = $(OPABIAS_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(OPABIAS_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                     = $(OPABIAS_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(OPABIAS_ROOT)/flow/padding.tcl

# Slack per corner, unrouted nets and power for the bench (flow/flow_bench.py).
export POST_FINAL_REPORT_TCL = $(OPABIAS_ROOT)/flow/final_figures.tcl

# About 20 flops and 60 gates, some 1,000 um2 of cells: a 60 um square die with a
# 50 um core holds them at about 40 % and fits one met4/met5 strap pair of the grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4
export PLACE_DENSITY = 0.55
