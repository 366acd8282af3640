# flow.mk: the sequencer through OpenROAD-flow-scripts on sky130hd, included from the top Makefile.
# The run goes to build/flow and prints the routed design's slack, route violations and derate.

PYTHON ?= python3

.PHONY: flow

flow:
	$(PYTHON) scripts/flow_bench.py
