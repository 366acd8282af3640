# plots.mk: the datasheet plots, included from the top Makefile (paths from the repo root).
#
#   make plots        docs/plots/*.png from the last `signoff run signoff/litint.toml`
#
# The target only draws; it does not start the run, which takes a long time. PLOTS_RUN can point
# it at another run folder.

PYTHON     ?= python3
PLOTS_RUN  ?= build/signoff/litint
PLOTS_OUT  := docs/plots

.PHONY: plots

plots:
	$(PYTHON) scripts/plots.py --run $(PLOTS_RUN) --out $(PLOTS_OUT)
