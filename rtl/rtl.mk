# rtl.mk: the sequencer's builds, included from the top Makefile (paths from the repo root).
#
#   make cosim        build/rtl/litint_seq_cosim.vvp, the image that d_cosim's ivlng loads
#   make tb           the self-checking Icarus testbench of litint_seq (a few seconds)
#   make cosim-smoke  benches/cosim_smoke.sp in its own run folder, build/cosim/
#   make seq-params   host/litint_seq_params.py and benches/reset_table.inc from litint_seq's
#                     parameter defaults
#
# Decks name the image as "$ROOT/build/rtl/litint_seq_cosim.vvp". signoff puts the
# project's root in place of $ROOT (or ${ROOT}); ngspice itself expands no environment
# variable in a netlist line, so for a plain run build/cosim/NAME.sp is the deck with
# $ROOT filled in the same way. ngspice lowercases the d_cosim strings: the root's
# path must be lowercase.

IVERILOG     ?= iverilog
VVP          ?= vvp
NGSPICE      ?= ngspice
RTL_SRC      := rtl/litint_seq.sv
RTL_BUILD    := build/rtl
COSIM_VVP    := $(RTL_BUILD)/litint_seq_cosim.vvp
COSIM2_VVP   := $(RTL_BUILD)/litint_seq_cosim2.vvp
SEQ_TB_VVP   := $(RTL_BUILD)/litint_seq_tb.vvp
COSIM_RUN    := build/cosim
RESET_TABLE  := benches/reset_table.inc

.PHONY: cosim tb cosim-smoke seq-params

cosim: $(COSIM_VVP) $(COSIM2_VVP)

# One top module (the wrapper), one input and one output vector: what ivlng.vpi expects.
$(COSIM_VVP): benches/cosim/litint_seq_cosim.sv $(RTL_SRC)
	@mkdir -p $(@D)
	@case "$(CURDIR)" in *[A-Z]*) echo "warning: $(CURDIR) has capitals;" \
	  "ngspice lowercases d_cosim paths, so decks will not find $@";; esac
	$(IVERILOG) -g2012 -Wall -s litint_seq_cosim -o $@ $^

# Two channels in one image, for decks with two whole channels (ngspice loads one ivlng image).
$(COSIM2_VVP): benches/cosim/litint_seq_cosim2.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s litint_seq_cosim2 -o $@ $^

$(SEQ_TB_VVP): tb/litint_seq_tb.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s litint_seq_tb -o $@ $^

tb: $(SEQ_TB_VVP)
	$(VVP) -n $(SEQ_TB_VVP)

# The host's dead time and word widths come from this module; a test fails when it is stale.
seq-params:
	$(PYTHON) scripts/gen_seq_params.py

# A deck with $ROOT filled in, as signoff does it.
$(COSIM_RUN)/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed -e 's|\$$ROOT\b|$(CURDIR)|g' -e 's|\$${ROOT}|$(CURDIR)|g' $< > $@

# Runs in its own folder (as signoff does) and fails unless, after each VALID, PHI_RST fell
# t_rst and SETTLE t_gap + t_sample later (to 1 ns, from the reset table), and the pulse log
# holds a cmp_lo pulse then a cmp_hi pulse.
cosim-smoke: $(COSIM_VVP) $(COSIM_RUN)/cosim_smoke.sp $(RESET_TABLE)
	rm -f $(COSIM_RUN)/litint_pulses.txt
	cd $(COSIM_RUN) && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep '^cosim\.' $(COSIM_RUN)/cosim_smoke.log
	@cat $(COSIM_RUN)/litint_pulses.txt
	@awk 'FNR == NR { if ($$1 == ".param") ns[$$2] = $$4 * 1e9; next } \
	  /^cosim\.rst_after_valid2?_ns =/ { n++; if ($$3 < ns["t_rst"] - 1 || $$3 > ns["t_rst"] + 1) bad++ } \
	  /^cosim\.settle_after_valid2?_ns =/ { n++; want = ns["t_gap"] + ns["t_sample"]; \
	    if ($$3 < want - 1 || $$3 > want + 1) bad++ } \
	  END { printf "cosim-smoke: want PHI_RST %.3f ns and SETTLE %.3f ns after VALID\n", \
	    ns["t_rst"], ns["t_gap"] + ns["t_sample"]; \
	    exit !(n == 4 && !bad && ns["t_rst"] > 0 && ns["t_sample"] > 0) }' \
	  $(RESET_TABLE) $(COSIM_RUN)/cosim_smoke.log \
	  || { echo "cosim-smoke: PHI_RST or SETTLE not where the reset table puts them after VALID"; exit 1; }
	@awk '{ s = s $$4 } END { exit !(NR == 2 && s == "10") }' $(COSIM_RUN)/litint_pulses.txt \
	  || { echo "cosim-smoke: pulse log is not one cmp_lo then one cmp_hi pulse"; exit 1; }
	@echo "cosim-smoke: pass"
