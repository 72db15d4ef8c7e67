# opabias: the benches' own targets (included by the top Makefile).
#
#   make spread   the untrimmed spread before trim: benches/spread.sp (the whole top, no
#                 mismatch) at the specification's 40 corners (20 PVT x resistors and
#                 capacitors both low and both high) and at tt, one ngspice process a
#                 corner on one thread, at most SPREAD_WORKERS at once; writes
#                 docs/spread-record.md (about 1 min on 8 cores)

PYTHON         ?= python3
SPREAD_WORKERS ?= 8

.PHONY: spread

spread:
	$(PYTHON) benches/spread.py --workers $(SPREAD_WORKERS)
