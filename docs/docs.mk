# opabias: the datasheet's own targets (included by the top Makefile).
#
#   make plots             docs/plots/*.png and docs/plots/README.md from signoff's run
#                          folders (SHEET_RUNS, default the last `signoff run`:
#                          build/signoff/opabias); each plot names its run
#   make datasheet-tables  the marked tables of docs/datasheet.md from SHEET_RUN's
#                          spec/values.csv and report.json, the core's table from
#                          CORE_RUN's (the run of signoff/opabias_core.toml)
#   make datasheet-check   exits 1 when docs/datasheet.md's tables differ from SHEET_RUN's
#
# Every generator names a run by its commit and its report's time (UTC) only, never by
# its folder: the commit is git's HEAD of the checkout that holds the run folder, read
# when the generator runs (signoff leaves no commit in the run) and checked against the
# inputs report.json lists (docs/datasheet_tables.py's run_stamp). A run whose commit
# cannot be determined, or whose inputs are not that commit's, stops the generator.
# The drawn core's picture is `make layout-png`'s, the yield histogram `make yield`'s.

DOCS_PYTHON ?= build/venv/bin/python
SHEET_RUN   ?= build/signoff/opabias
SHEET_RUNS  ?= $(SHEET_RUN)
CORE_RUN    ?= build/signoff/opabias_core

.PHONY: plots datasheet-tables datasheet-check

plots:
	$(DOCS_PYTHON) docs/plots.py $(addprefix --run ,$(SHEET_RUNS))

datasheet-tables:
	$(DOCS_PYTHON) docs/datasheet_tables.py --run $(SHEET_RUN) --core-run $(CORE_RUN)

datasheet-check:
	$(DOCS_PYTHON) docs/datasheet_tables.py --run $(SHEET_RUN) --core-run $(CORE_RUN) --check
