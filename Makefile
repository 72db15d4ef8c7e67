# opabias: top Makefile.
#
#   make sim     the calibration at the typical corner (whole circuit with the drawn core
#                extracted, SAR in d_cosim), both supply ramps: prints the trimmed
#                current, the code and the time
#   make test    the RTL tests (lint, RTL bench), the sizing script's and the model's tests,
#                then the drawn core (GDS, extraction) and `signoff run` of
#                signoff/opabias_core.toml and signoff/opabias.toml, then the pending list
#
# Recorded targets, not run by `make test`: make size (sizing/sizing.mk), make spread
# (benches/benches.mk), make yield (model/model.mk), make layout-png (layout/layout.mk),
# make flow and make flow-png (flow/flow.mk), make plots and make datasheet-tables
# (docs/docs.mk).
#
# Tools (on the project's machine; .ci/run installs the Python packages): ngspice 45 with
# vlnggen, Verilator, g++, Icarus Verilog, Yosys, Magic, Netgen, KLayout's Python
# ($PYTHON_EXE), signoff, python3.

SIGNOFF ?= signoff
CONFIG  := signoff/opabias.toml
CORE    := signoff/opabias_core.toml

include rtl/rtl.mk
include layout/layout.mk
include sizing/sizing.mk
include benches/benches.mk
include model/model.mk
include flow/flow.mk
include docs/docs.mk

.PHONY: sim test rtl-tests signoff-core signoff-run pending clean

sim: sar-lib core-netlist
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

rtl-tests: rtl-lint rtl-bench

# signoff's verdict decides: SIGNOFF FAIL or ERROR stops make; SIGNOFF OPEN passes with
# every failing item on signoff/pending, which is printed after it.
signoff-core: core-netlist
	$(SIGNOFF) run $(CORE)

signoff-run: sar-lib core-netlist
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: items not met or not built yet ----"
	@cat signoff/pending

test: rtl-tests sizing-tests model-tests signoff-core signoff-run pending

clean:
	rm -rf build
