# model.mk: the error-and-noise model (included by the top Makefile).
#
#   make yield         1,000 seeded draws of model/opabias_model.py at each of the five
#                      corners, each with its eight columns, from a signoff run of
#                      signoff/opabias.toml (YIELD_RUN: the model bench's parameters and
#                      the trim bench's 30 samples, whose column currents give the
#                      columns' sigma): writes docs/yield-record.md and
#                      docs/yield-histogram.png, naming the run by its commit and its
#                      report's time; stops, naming it, when a corner, sample, figure or
#                      line is missing or unparsed, or the run's commit cannot be
#                      determined (git of the checkout that holds YIELD_RUN)
#   make model-tests   the model's tests (known answers, bad input): tests/model
#
# Python packages: requirements.txt (pytest for the tests, matplotlib for the PNG); the
# model itself is standard library only. yield.py names the run with
# docs/datasheet_tables.py's run_stamp (Python 3.11 or later, for its tomllib) and git.

PYTHON    ?= python3
YIELD_RUN ?= build/signoff/opabias

.PHONY: yield model-tests

yield:
	$(PYTHON) model/yield.py --run $(YIELD_RUN)

model-tests:
	$(PYTHON) -m pytest -q tests/model
