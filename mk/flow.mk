FLOW_WORK := build/flow
FLOW_SOURCES := $(SEQ_RTL) flow/config.mk flow/constraint.sdc flow/run.sh flow/sta.tcl

.PHONY: flow seq-gate

flow: $(FLOW_WORK)/dilstim_seq.v

# run.sh copies the routed netlist last, after both timing runs, so its date stands for the
# whole run; each run starts from an empty build/flow
$(FLOW_WORK)/dilstim_seq.v: $(FLOW_SOURCES)
	bash flow/run.sh

# scripts/seq_bench.sh runs the routed netlist too
seq-test: flow

# the self-checking bench and the reset test on the routed netlist alone
seq-gate: flow
	bash scripts/seq_gate.sh
