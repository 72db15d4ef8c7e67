# opabias: the buffer's corner-pruning sizing (included by the top Makefile).
#
#   make size           size opabias_buf over the 40 corners (20 PVT x res/cap low and
#                       high) by corner pruning, then by all corners at once, and write
#                       docs/sizing-record.md; WORKERS ngspice processes at once (8: under
#                       30 min on 8 cores)
#   make sizing-tests   the script's tests: reward, corner selector, the search on a toy
#                       circuit, reading ngspice, and the pipe to ngspice on a tiny deck
#
# Python packages: requirements.txt (numpy, scipy, pytest).

PYTHON  ?= python3
WORKERS ?= 8

.PHONY: size sizing-tests

size:
	$(PYTHON) sizing/size_buf.py --workers $(WORKERS)

sizing-tests:
	$(PYTHON) -m pytest -q tests/sizing
