# litint: build and check. `make` runs the whole circuit at the typical corner converting
# +1 nA and -1 nA and prints the readings; `make test` runs the whole check.
SHELL      := /bin/bash
PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk

.PHONY: all setup conv test host-test rtl-test cmp-corners signoff ladder clean

all: conv

# Set-up on a fresh machine: the tools of the image must be there; pytest comes from PyPI.
setup:
	@for t in ngspice iverilog vvp $(SIGNOFF); do command -v $$t >/dev/null || \
	  { echo "setup: '$$t' is not on PATH (a tool of the machine image)"; exit 1; }; done
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest

# The main job: the whole circuit (litint_afe on transistors + litint_seq co-simulated) at tt.
conv: setup cosim
	$(SIGNOFF) sim signoff/litint.toml conv --corner tt

host-test: setup
	$(PYTHON) -m pytest -q tests

rtl-test: tb cosim-smoke

# The comparator deck at each corner (DR-10): OUT swept both ways; no row of the specification
# holds its figures, so signoff run does not run it. Fails on a wrong-sense state or a missed edge.
CORNERS := tt ss_cold ff_hot
cmp-corners: setup
	@mkdir -p build
	@for c in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/litint.toml cmp --corner $$c --out build/cmp/$$c > build/cmp-$$c.log 2>&1 || \
	    { echo "cmp-corners: the cmp deck failed at $$c (build/cmp-$$c.log)"; exit 1; }; \
	  log=build/cmp/$$c/spec/cmp/$$c/run.log; \
	  grep -E '^(sense_errors|extra_edges|hi_delay_1_us|lo_delay_1_us|hi_offset_mv|lo_offset_mv) ' $$log \
	    | sed "s/^/cmp $$c: /"; \
	  grep -Eq '^sense_errors = 0$$' $$log && grep -Eq '^extra_edges = 0$$' $$log || \
	    { echo "cmp-corners: wrong sense or extra edges at $$c"; exit 1; }; \
	done

# Every configuration in signoff/, whole; the verdict is the last line.
signoff: setup cosim
	@for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: host-test rtl-test cmp-corners signoff

# Regenerates spice/litint_ladder.spice from its generator.
ladder:
	$(PYTHON) spice/gen/litint_ladder.py

clean:
	rm -rf build
