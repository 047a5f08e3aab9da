# Model and loop rules, included by the top Makefile.
#   make model-osdi            build/model/azq_dco.osdi, the model DCO compiled by OpenVAF
#   make model-test            tests of the model's and the loop's measurements
#   make model-bench           bench model at CORNER (default tt)
#   make model-plot RUN=DIR    doc/img/lock_model_tt.png from a finished tt model run folder
#   make loop-plot RUN=DIR     doc/img/lock_loop_tt.png from a finished tt loop run folder
#   make loop-full CORNER=X    the whole loop on transistors, a long run outside CI (CYCLES=N, 320 by default)

MODEL_BUILD := build/model
OPENVAF     ?= openvaf
CORNER      ?= tt

CYCLES ?= 320

.PHONY: model-osdi model-test model-bench model-plot loop-plot loop-full

model-osdi: $(MODEL_BUILD)/azq_dco.osdi

$(MODEL_BUILD)/azq_dco.osdi: model/azq_dco.va mk/model.mk
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) model/azq_dco.va -o $@

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_loop.py tests/test_plot_loop.py

model-bench: model-osdi logic-cosim
	signoff sim signoff/azorq.toml model --corner $(CORNER) --out build/model-bench/$(CORNER)

model-plot:
	$(PYTHON) benches/pll.py plot-model $(RUN) doc/img/lock_model_tt.png

loop-plot:
	$(PYTHON) tools/azq/plot_loop.py $(RUN) doc/img/lock_loop_tt.png

loop-full: model-osdi logic-cosim
	signoff sim model/loop_full.toml loop-full -D cycles=$(CYCLES) --corner $(CORNER) --out build/loop-full/$(CORNER)
