# Layout of the reference core, opabias_core (included by the top Makefile).
#
#   make layout      build/gds/opabias_core.gds, drawn by layout/opabias_core.py (klayout.db)
#   make core-netlist
#                    build/extracted/opabias_core_units.spice: Magic's extraction of that
#                    GDS (signoff extract, capacitance only) with its parallel unit
#                    transistors joined into one instance a group (layout/merge_units.py);
#                    the netlist every bench of the drawn core simulates
#   make layout-png  docs/opabias_core.png, the drawn core, from that GDS
#
# signoff reads the GDS and the netlist (signoff/opabias_core.toml, signoff/opabias.toml);
# it builds neither, so these targets come first.

PYTHON_EXE ?= python3
KLAYOUT    ?= klayout
SIGNOFF    ?= signoff
CORE_GDS   := build/gds/opabias_core.gds
CORE_NET   := build/extracted/opabias_core_units.spice

.PHONY: layout core-netlist layout-png

layout: $(CORE_GDS)

$(CORE_GDS): layout/opabias_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/opabias_core.py $@

core-netlist: $(CORE_NET)

$(CORE_NET): $(CORE_GDS) layout/merge_units.py blocks/opabias_core.sp blocks/opabias_ref.sp blocks/opabias_dac.sp
	$(SIGNOFF) extract signoff/opabias_core.toml opabias_core -D core_net=
	python3 layout/merge_units.py build/extracted/opabias_core.spice $@

layout-png: docs/opabias_core.png

docs/opabias_core.png: layout/opabias_core_png.py $(CORE_GDS)
	$(KLAYOUT) -zz -r layout/opabias_core_png.py -rd gds=$(CORE_GDS) -rd png=$@
