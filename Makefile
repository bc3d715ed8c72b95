SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all pulse check test signoff clean

all: pulse

include mk/rtl.mk

# typical pulse: charges and imbalance at tt, no mismatch
pulse: rtl
	$(SIGNOFF) sim signoff/dilstim.toml pulse --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  echo "== $$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done

check: rtl seq-test test signoff

clean:
	rm -rf build
