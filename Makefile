# ============================================================================
# Makefile: BAOS tests, bench runs and sign-off
# ============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baos.toml
CORNER ?= typical

.PHONY: all test sim design sources layout probe-offset decimator cosim-check datasheet signoff pending clean

all: test signoff

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make sim BENCH=probe
sim:
	@test -n "$(BENCH)" || { echo "give BENCH=name"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block design bench with the kit from $PDK_ROOT, e.g. make design DESIGN=ota_gain
design:
	@test -n "$(DESIGN)" || { echo "give DESIGN=name"; exit 2; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	mkdir -p build/design
	sed -e 's|@PDK_ROOT@|$(PDK_ROOT)|' -e 's|\.\./\.\./cells/|$(CURDIR)/cells/|' \
	    benches/design/$(DESIGN).sp > build/design/$(DESIGN).sp
	cd build/design && ngspice -b $(DESIGN).sp

# PWL sources of the stage-pair benches (generated, committed)
sources:
	$(PYTHON) benches/bench_sources.py benches

# Stage-1 core layout into build/layout, and the netlist it is matched
# against: the cells without their estimated wire loads (lines cw...).
layout:
	$(PYTHON) layout/mdac.py
	mkdir -p build/lvs
	for cell in mdac ota mdac_caps mdac_switches; do \
	    grep -v '^cw' cells/$$cell.sp > build/lvs/$$cell.sp; done

# the probe at x = 0 over five mismatch samples at typical; not part of CI
probe-offset:
	signoff sim $(CONFIG) probe --corner typical --samples 5 --at xin=0

# decimator bench and its flow by hand, in build/ (signoff runs them too)
decimator:
	mkdir -p build/decimator/rtl build/decimator/flow
	SIGNOFF_DIR=$(CURDIR)/build/decimator/rtl $(PYTHON) tb/decimator_rtl.py
	SIGNOFF_DIR=$(CURDIR)/build/decimator/flow $(PYTHON) flow/decimator_flow.py

# the co-simulation wrapper in ngspice alone, on a fixed bit pattern
cosim-check:
	mkdir -p build/cosim_check
	$(PYTHON) tb/cosim_check.py build/cosim_check

# datasheet plots and results table from the last whole run
datasheet:
	$(PYTHON) doc/plots.py build/signoff --out doc
	$(PYTHON) doc/results.py build/signoff $$(git rev-parse --short HEAD)

# Whole sign-off of both configurations, side by side so that the drawn
# core's four runs fill the cores that the front end's last runs leave idle.
# Only SIGNOFF PASS is signed off.
signoff: layout
	mkdir -p build
	signoff run signoff/mdac.toml > build/signoff-mdac.log 2>&1 & \
	signoff run $(CONFIG) | tee build/signoff.log; \
	wait; cat build/signoff-mdac.log

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
