# model.mk: the real-number model's long records, included from the top Makefile (outside CI).
#
#   make model-records   at each of MODEL_CORNERS: the model bench (parameters from the block
#                        benches at the corner), then on the model the zero-input period,
#                        1,000 periods at 100 pA with the sensor's noise, and the count staircase
#                        at 10 nA (scripts/model_records.py); build/model/CORNER/*.log
#
# The zero-input period and the record each take Icarus several minutes (about 10^8 clocks).

MODEL_CORNERS ?= tt ff_hot

.PHONY: model-records

model-records: setup cosim layout
	@mkdir -p build/model
	@for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/litint.toml model --corner $$c --out build/model/$$c/bench \
	    > build/model/$$c-bench.log 2>&1 || \
	    { echo "model-records: the model bench failed at $$c (build/model/$$c-bench.log)"; exit 1; }; \
	  params=build/model/$$c/bench/spec/model/$$c/model_p1n.params; \
	  for r in staircase zero record; do \
	    $(PYTHON) scripts/model_records.py $$r --params $$params --out build/model/$$c/$$r \
	      > build/model/$$c/$$r.log 2>&1 || \
	      { echo "model-records: $$r failed at $$c (build/model/$$c/$$r.log)"; exit 1; }; \
	    sed "s/^/$$c $$r: /" build/model/$$c/$$r.log; \
	  done; \
	done
