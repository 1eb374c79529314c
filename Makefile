# huscal

PYTHON ?= /usr/bin/python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all cosim layout test test-python test-logic converter msb-trim model converter-mismatch crossings mismatch-corners converter-offset converter-mixed comp-sweep flow plots signoff clean

all: cosim layout

# Logic for cosimulation
# Built again only when the RTL changes, so that a second make target never rebuilds a library under a running
# simulation. One run of the script builds both libraries, the logic top for the macro and sar_ctrl alone for the MSB
# trim bench, so they form one grouped target.
COSIM_LIBS = build/cosim/huscal_cosim.so build/cosim/sar_ctrl_cosim.so
cosim: $(COSIM_LIBS)
$(COSIM_LIBS) &: $(wildcard rtl/*.sv rtl/*.v) rtl/build_cosim.sh
	bash rtl/build_cosim.sh

# Drawn core
ARRAY_GDS = build/gds/huscal_array.gds
layout: $(ARRAY_GDS)
$(ARRAY_GDS): layout/huscal_array.py
	$(KLAYOUT_PYTHON) layout/huscal_array.py $@

# Project tests
test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tb/run_tests.sh

# Single benches while designing
# Each shows the bench's progress, then its figures, and exits non-zero when a row misses.
converter: cosim layout
	SIGNOFF=$(SIGNOFF) bash benches/run_bench.sh converter $(CORNER) build/converter --samples 0

msb-trim: cosim layout
	SIGNOFF=$(SIGNOFF) bash benches/run_bench.sh msb_trim $(CORNER) build/msb-trim --samples 0

model: layout
	SIGNOFF=$(SIGNOFF) bash benches/run_bench.sh model $(CORNER) build/model

# The converter's two mismatch samples at the typical corner, as CI runs them
converter-mismatch: cosim layout
	$(SIGNOFF) sim signoff/huscal.toml converter --corner tt --samples 2 -j 2 --out build/converter-mismatch

# Shortest benches at the crossings, outside CI
crossings: cosim layout
	bash benches/crossings.sh

# The converter's two mismatch samples at the extreme corners, outside CI
mismatch-corners: cosim layout
	$(SIGNOFF) sim signoff/huscal.toml converter --corner ss_cold,ff_hot --samples 2 -j 2 --out build/mismatch-corners

# The converter with 2 mV forced on the comparator, outside CI
converter-offset: cosim layout
	$(SIGNOFF) sim benches/offset.toml converter_offset --corner $(CORNER) --samples 0 -j 1 --out build/converter-offset

# The nominal die with a trim word of both signs, with and without it, outside CI
converter-mixed: cosim layout
	$(SIGNOFF) sim benches/mixed.toml converter_mixed --corner $(CORNER) --samples 0 -j 1 --out build/converter-mixed

# Logic through the OpenROAD flow
flow:
	bash flow/run.sh

# Comparator decision time against input at the three corners, for the datasheet
comp-sweep:
	$(SIGNOFF) sim signoff/huscal.toml comp_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/comp-sweep

# Datasheet plots from the run folders of a sign-off run and of the comparator sweep
plots:
	$(PYTHON) doc/plots.py build/signoff/huscal/spec --sweep build/comp-sweep/spec --out doc
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(ARRAY_GDS) doc/huscal_array.png

# Whole sign-off
signoff: cosim layout
	$(SIGNOFF) run signoff/huscal.toml

clean:
	rm -rf build spec
