# ============================================================================
# Makefile: BAOS tests, bench runs and sign-off
# ============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baos.toml
CORNER ?= typical

.PHONY: all test sim design sources layout probe-offset signoff pending clean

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
