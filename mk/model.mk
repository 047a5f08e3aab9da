# Azorq behavioural model: make rules, included by the top Makefile.
#   make model-osdi    build/model/azq_dco.osdi, the model DCO compiled by OpenVAF
#   make model-test    the model's measurement tests (tests/test_model.py)
#   make model-bench   the model bench at the typical corner under signoff (needs the logic's build too)
#   make model-plot    doc/img/lock_model_tt.png from the last typical-corner model bench run

MODEL_BUILD := build/model
OPENVAF     ?= openvaf

.PHONY: model-osdi model-test model-bench model-plot

model-osdi: $(MODEL_BUILD)/azq_dco.osdi

$(MODEL_BUILD)/azq_dco.osdi: model/azq_dco.va mk/model.mk
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) model/azq_dco.va -o $@

model-test:
	$(PYTHON) -m pytest -q tests/test_model.py

model-bench: model-osdi logic-cosim
	signoff sim signoff/azorq.toml model --corner tt

model-plot:
	$(PYTHON) benches/model.py --plot build/signoff/azorq.sim.model/spec/model/tt doc/img/lock_model_tt.png
