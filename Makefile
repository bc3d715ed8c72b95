SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pulse check test signoff clean

all: pulse

include mk/rtl.mk
include mk/layout.mk
include mk/crossings.mk
include mk/runs.mk
include mk/flow.mk
include mk/model.mk
include mk/gate.mk
include mk/datasheet.mk

# typical pulse: charges and imbalance at tt, no mismatch
pulse: rtl layout
	$(SIGNOFF) sim signoff/dilstim.toml pulse --corner tt --samples 0

test: layout
	$(PYTHON) -m pytest -q tests

# every configuration runs, and each one's elapsed time is printed, pass or fail
signoff: rtl layout flow gate
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "== $$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done; exit $$status

check: rtl flow seq-test gate test signoff

clean:
	rm -rf build
