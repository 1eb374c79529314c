# huscal

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all cosim test test-python test-logic converter msb-trim signoff clean

all: cosim

# Logic for cosimulation
cosim:
	bash rtl/build_cosim.sh

# Project tests
test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tb/run_tests.sh

# Single benches while designing
converter: cosim
	$(SIGNOFF) sim signoff/huscal.toml converter --corner $(CORNER)

msb-trim: cosim
	$(SIGNOFF) sim signoff/huscal.toml msb_trim --corner $(CORNER)

# Whole sign-off
signoff: cosim
	$(SIGNOFF) run signoff/huscal.toml

clean:
	rm -rf build spec
