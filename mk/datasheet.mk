PLOT_ENV := build/plotenv
SIGNOFF_RUN ?= build/signoff/dilstim/spec

.PHONY: datasheet-data datasheet-plots

# output curves at both supply ends, and the model's imbalance over every code from the
# parameters of the last signoff run (make check); neither runs in CI
datasheet-data: rtl layout
	$(SIGNOFF) sim runs/datasheet.toml output --corner tt,ss_cold,ff_hot --at vdd=3.0,5.0 -j $(or $(JOBS),2)
	$(MAKE) model-codes PARAMS_DIR=$(SIGNOFF_RUN)/model

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib

# the datasheet's plots from the last signoff run and datasheet-data
datasheet-plots: $(PLOT_ENV)/bin/python
	$(PLOT_ENV)/bin/python scripts/plot_datasheet.py --signoff-run $(SIGNOFF_RUN)
