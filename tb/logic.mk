# logic.mk: the logic's bench, the sequencer with the channel model in Icarus (included from the
# top Makefile). The figures go to stdout and the logs to build/logic.

PYTHON ?= python3

.PHONY: logic

logic:
	$(PYTHON) scripts/logic_bench.py
