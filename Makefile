# litint: build and check. `make` runs the whole circuit at the typical corner converting
# +1 nA and -1 nA and prints the readings; `make test` runs the whole check.
SHELL      := /bin/bash
PYTHON     ?= python3
SIGNOFF    ?= signoff
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk
include tb/logic.mk
include flow/flow.mk
include docs/plots.mk

# The included files bring their own targets: the main job stays the default.
.DEFAULT_GOAL := all

.PHONY: all setup conv test host-test rtl-test cmp-corners signoff ladder clean trim characterise staircase crossings

all: conv

# Set-up on a fresh machine: the tools of the image must be there; pytest comes from PyPI.
setup:
	@for t in ngspice iverilog vvp $(SIGNOFF); do command -v $$t >/dev/null || \
	  { echo "setup: '$$t' is not on PATH (a tool of the machine image)"; exit 1; }; done
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest

# The main job: the whole circuit (litint_afe on transistors + litint_seq co-simulated) at tt.
conv: setup cosim layout
	$(SIGNOFF) sim signoff/litint.toml conv --corner tt

host-test: setup
	$(PYTHON) -m pytest -q tests

rtl-test: tb cosim-smoke

# The comparator deck at each corner (DR-10): OUT swept both ways. Fails on a wrong-sense state
# or a missed edge. signoff run judges the same figures (rows cmp_sense and cmp_edges), so make
# test no longer runs this target; it stays for printing the deck's figures while working.
CORNERS := tt ss_cold ff_hot
cmp-corners: setup layout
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

# The production trim on transistors at each process (tt, ss_cold and ff_hot give the process and
# the passives), held over supply and temperature: the codes and constants each part would store,
# the reading errors at the corner's own supply and temperature, and a line for each of four points,
# 1.62 and 1.98 V at -40 and 85 C. Each figure outside its row's bars is listed at the end, not a
# failure of the target; a run that failed or printed no figures is.
trim: setup cosim layout
	@mkdir -p build
	@rm -f build/trim-outside.txt; touch build/trim-outside.txt; failed=""; \
	for c in $(CORNERS); do \
	  log=build/trim/$$c/spec/trim_pvt/$$c/command.log; \
	  $(SIGNOFF) sim signoff/litint.toml trim_pvt --corner $$c --samples 0 --out build/trim/$$c \
	    > build/trim-$$c.log 2>&1 && grep -q '^gain_err_max_pct = ' $$log && \
	    [ "$$(grep -c '^gain_mismatch_pct_' $$log)" = 4 ] || \
	    { failed="$$failed $$c"; grep '^trim bench: ' $$log 2>/dev/null | sed "s/^/trim $$c: /"; }; \
	  grep -E '^(code_[pn]|g_[pn]|i0_pa|ioff_trim_pa|gain_err_[pn]1?0?n_pct|gain_mismatch_pct) ' \
	    $$log 2>/dev/null | sed "s/^/trim $$c: /"; \
	  grep '^pvt ' $$log 2>/dev/null | grep -v '^pvt outside ' | sed "s/^pvt /trim $$c: /"; \
	  grep '^pvt outside ' $$log 2>/dev/null | sed "s/^pvt /trim $$c: /" >> build/trim-outside.txt; \
	done; \
	echo "trim: $$(wc -l < build/trim-outside.txt) figures outside their bars"; \
	cat build/trim-outside.txt; \
	[ -z "$$failed" ] || { echo "trim: failed or printed no figures at$$failed (build/trim-CORNER.log)"; exit 1; }

# Dead time and effective swing of each polarity at the trim's and each corner's conditions
# (scripts/characterise.py); no row holds these figures.
characterise: setup cosim layout
	@mkdir -p build
	@for c in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/litint.toml characterise --corner $$c --out build/characterise/$$c \
	    > build/characterise-$$c.log 2>&1 || \
	    { echo "characterise: failed at $$c (build/characterise-$$c.log)"; exit 1; }; \
	  grep -E '_(td_[pn]_us|td_minus_nom_[pn]_us|veff_[pn]_mv) ' \
	    build/characterise/$$c/spec/characterise/$$c/command.log | sed "s/^/$$c: /"; \
	done

# The count staircase at 10 nA (DR-12): periods at currents a tenth of a clock of ramp apart.
staircase: setup cosim layout
	@mkdir -p build
	$(SIGNOFF) sim signoff/litint.toml staircase --corner tt --out build/staircase > build/staircase.log 2>&1 || \
	  { echo "staircase: failed (build/staircase.log)"; exit 1; }
	@grep -E '^(period_|step_pct|spread_pct)' build/staircase/spec/staircase/tt/command.log

# Each block's shortest bench at the crossings of the specification's ranges (outside CI; the
# results are recorded in docs/design-notes.md).
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
crossings: setup layout
	@mkdir -p build
	@for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings/crossings.toml bias ladder cmp offset vg stab --corner $$c \
	    --out build/crossings/$$c > build/crossings-$$c.log 2>&1 || \
	    { echo "crossings: a bench failed at $$c (build/crossings-$$c.log)"; exit 1; }; \
	  grep -E '^(bias|ladder|cmp|offset|vg|stab) ' build/crossings-$$c.log; \
	done

# Every configuration in signoff/, whole; the verdict is the last line.
signoff: setup cosim layout
	@for c in $(CONFIGS); do echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: host-test rtl-test signoff

# Regenerates spice/litint_ladder.spice from its generator.
ladder:
	$(PYTHON) spice/gen/litint_ladder.py

clean:
	rm -rf build
