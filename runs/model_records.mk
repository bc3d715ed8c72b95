# model records outside CI. PARAMS_DIR holds one CORNER/params.txt a corner, as the model
# bench leaves them in its run folders
MODEL_CORNERS ?= tt ss_cold ff_hot fs_cold
PARAMS_DIR ?= build/signoff/dilstim.sim.model/spec/model
MIRROR_3SIGMA_PCT ?= 0.54
IMBALANCE_LIMIT_PCT ?= 1.5

TRAIN_PARAMS ?= model/dilstim_typical.params
TRAIN_PULSES ?= 1000
TRAIN_PERIOD_US ?= 10000
