PYTHON ?= python3
export TMPDIR := /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build loop pytest test clean
all: loop

include $(sort $(wildcard mk/*.mk))

build: logic-cosim model-osdi

loop: build
	signoff sim signoff/azorq.toml loop --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
