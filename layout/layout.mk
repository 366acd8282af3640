# layout.mk: the drawn core, included from the top Makefile (paths from the repo root).
#
#   make layout       build/gds/litint_integ.gds from layout/litint_integ.py
#   make layout-png   docs/litint_integ.png from the GDS

PYTHON_EXE  ?= python3
LAYOUT_GDS  := build/gds/litint_integ.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/litint_integ.py
	$(PYTHON_EXE) layout/litint_integ.py $@

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/png.py $(LAYOUT_GDS) docs/litint_integ.png
