include runs/model_records.mk

MODEL_SV := model/dilstim_model.sv model/dilstim_randles.sv
RECORDS := build/records

.PHONY: model-codes model-train

# the pulse bench with the transistor benches' 32-cycle WAKE
$(RECORDS)/pulse/Vdilstim_model_pulse_tb: $(SEQ_RTL) $(MODEL_SV) model/dilstim_model_pulse_tb.sv
	mkdir -p $(RECORDS)
	$(VERILATOR) --binary --timing -j 2 -Mdir $(RECORDS)/pulse --top-module dilstim_model_pulse_tb \
	  -GWakeCycles=32 $^ > $(RECORDS)/pulse.log 2>&1 || { cat $(RECORDS)/pulse.log; exit 1; }

# the train's start period is read at run time, never zero
$(RECORDS)/train/Vdilstim_model_train_tb: $(SEQ_RTL) $(MODEL_SV) model/dilstim_model_train_tb.sv
	mkdir -p $(RECORDS)
	$(VERILATOR) --binary --timing --no-sched-zero-delay -j 2 -Mdir $(RECORDS)/train \
	  --top-module dilstim_model_train_tb $^ > $(RECORDS)/train.log 2>&1 || { cat $(RECORDS)/train.log; exit 1; }

model-codes: $(RECORDS)/pulse/Vdilstim_model_pulse_tb
	$(PYTHON) model/records.py codes --bench $< --params-dir $(PARAMS_DIR) \
	  --corners "$(MODEL_CORNERS)" --mirror-3sigma-pct $(MIRROR_3SIGMA_PCT) \
	  --limit-pct $(IMBALANCE_LIMIT_PCT) --out $(RECORDS)

model-train: $(RECORDS)/train/Vdilstim_model_train_tb
	$(PYTHON) model/records.py train --bench $< --params $(TRAIN_PARAMS) --pulses $(TRAIN_PULSES) \
	  --period-us $(TRAIN_PERIOD_US) --mirror-3sigma-pct $(MIRROR_3SIGMA_PCT) --out $(RECORDS)
