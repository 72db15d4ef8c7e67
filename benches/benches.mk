# opabias: the benches' own targets (included by the top Makefile).
#
#   make spread   the untrimmed spread before trim and the saturation margin at the trimmed
#                 code: benches/spread.sp and the op bench (benches/op.py with
#                 benches/op.sp), both on the blocks' schematics without mismatch, at the
#                 specification's 40 corners (20 PVT x resistors and capacitors both low
#                 and both high) and at tt, one ngspice process a job on one thread, at most
#                 SPREAD_WORKERS jobs at once, run folders in SPREAD_OUT; writes
#                 SPREAD_RECORD (docs/spread-record.md; pass another path for a trial run).
#                 82 jobs: 5.5 min with SPREAD_WORKERS=3 (2026-12-26, schematics)

PYTHON         ?= python3
SPREAD_WORKERS ?= 8
SPREAD_OUT     ?= build/spread
SPREAD_RECORD  ?= docs/spread-record.md

.PHONY: spread

spread:
	$(PYTHON) benches/spread.py --workers $(SPREAD_WORKERS) --out $(SPREAD_OUT) --record $(SPREAD_RECORD)
