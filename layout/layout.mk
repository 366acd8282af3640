# layout.mk: the drawn leaves, included from the top Makefile (paths from the repo root).
#
#   make layout       build/gds/CELL.gds for each layout/litint_*.py
#   make layout-png   docs/litint_integ.png and docs/litint_leaves.png from the GDS

PYTHON_EXE  ?= python3
LEAVES      := $(patsubst layout/%.py,%,$(wildcard layout/litint_*.py))
LAYOUT_GDS  := $(LEAVES:%=build/gds/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/primitives.py
	$(PYTHON_EXE) layout/$*.py $@

LEAVES_PNG := litint_cmp_hi litint_cmp_lo litint_bias litint_ladder

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py docs/litint_integ.png build/gds/litint_integ.gds
	$(PYTHON_EXE) layout/png.py docs/litint_leaves.png $(LEAVES_PNG:%=build/gds/%.gds)

# the ladder takes its unit and tap positions from the netlist's generator
build/gds/litint_ladder.gds: spice/gen/litint_ladder.py
