# opabias: top Makefile.
#
#   make sim     the calibration at the typical corner (whole circuit, SAR in d_cosim),
#                both supply ramps: prints the trimmed current, the code and the time
#   make test    the RTL tests (lint, RTL bench), then
#                `signoff run signoff/opabias.toml`, then the pending list
#
# Tools (on the project's machine; .ci/run installs the rest): ngspice 45 with vlnggen,
# Verilator, g++, Icarus Verilog, Yosys, signoff, python3.

SIGNOFF ?= signoff
CONFIG  := signoff/opabias.toml

include rtl/rtl.mk

.PHONY: sim test rtl-tests signoff-run pending clean

sim: sar-lib
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

rtl-tests: rtl-lint rtl-bench

# signoff's verdict decides: SIGNOFF FAIL or ERROR stops make; SIGNOFF OPEN passes with
# every failing item on signoff/pending, which is printed after it.
signoff-run: sar-lib
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: items not met or not built yet ----"
	@cat signoff/pending

test: rtl-tests signoff-run pending

clean:
	rm -rf build
