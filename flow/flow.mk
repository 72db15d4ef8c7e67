# flow.mk: the SAR (rtl/opabias_sar.sv) through OpenROAD-flow-scripts (included by the
# top Makefile; also runs alone as `make -f flow/flow.mk TARGET` from the project's root).
#
#   flow        the flow alone, synthesis to the routed block, into build/flow
#               (about 1.5 min on one thread); reports under build/flow/reports
#   flow-bench  the command bench `flow`: the flow into a fresh folder ($SIGNOFF_DIR/flow
#               under signoff, else build/flow/bench), its DRC, unrouted nets, slack at
#               slow and fast, logic supply current, and the gate-level and reset tests
#   flow-png    docs/opabias_sar.png, the routed block, from build/flow's GDS
#
# Tools, all on the project's machine: OpenROAD-flow-scripts ($FLOW_HOME: Yosys,
# OpenROAD, KLayout), Icarus Verilog 13, python3, $PYTHON_EXE (klayout module).

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_WORK := $(FLOW_ROOT)/build/flow
FLOW_GDS  := $(FLOW_WORK)/results/sky130hd/opabias_sar/base/6_final.gds

.PHONY: flow flow-bench flow-png

flow:
	sh $(FLOW_ROOT)/flow/flow.sh $(FLOW_WORK)
	@cat $(FLOW_WORK)/flow_time.txt

flow-bench:
	@python3 $(FLOW_ROOT)/flow/flow_bench.py

flow-png:
	@test -f $(FLOW_GDS) || { echo "flow-png: no $(FLOW_GDS); run make flow first"; exit 1; }
	$(PYTHON_EXE) $(FLOW_ROOT)/flow/layout_png.py $(FLOW_GDS) $(FLOW_ROOT)/docs/opabias_sar.png
