# ============================================================================
# Makefile: BAOS tests, bench runs and sign-off
# ============================================================================

SHELL  := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baos.toml
CORNER ?= typical

.PHONY: all test sim signoff pending clean

all: test signoff

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make sim BENCH=probe
sim:
	@test -n "$(BENCH)" || { echo "give BENCH=name"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off; only SIGNOFF PASS is signed off
signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) | tee build/signoff.log

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
