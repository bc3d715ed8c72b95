GATE_WORK := build/gate
GATE_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_PORTS := clk en start vddl_ok code tph tgap tsh bit_on cath anin anout shrt

.PHONY: gate

gate: $(GATE_WORK)/dilstim_seq.sp $(GATE_WORK)/dilstim_seq_wake32.sp

# the product sequencer: the flow's routed netlist
$(GATE_WORK)/dilstim_seq.sp: build/flow/dilstim_seq.v scripts/gen_seq_spice.py
	$(PYTHON) scripts/gen_seq_spice.py $< $@ --ports "$(SEQ_PORTS)"

# a bench build with a 32-cycle WAKE, for the supply bench (benches/supply.sp says why). It is
# synthesised here from the same RTL and not placed, so it has none of the flow's buffers and
# hold cells. The lpflow cells are left out, as the flow leaves them out
$(GATE_WORK)/dilstim_seq_wake32.v: $(SEQ_RTL)
	mkdir -p $(GATE_WORK)
	TMPDIR=/tmp yosys -q -l $(GATE_WORK)/dilstim_seq_wake32.log -p "\
	  read_liberty -lib $(GATE_LIB); \
	  read_slang -DSYNTHESIS -G WakeCycles=32 --top dilstim_seq $(SEQ_RTL); \
	  synth -top dilstim_seq -flatten; \
	  dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $(GATE_LIB); \
	  abc -dont_use sky130_fd_sc_hd__lpflow_* -liberty $(GATE_LIB); \
	  opt_clean; \
	  write_verilog -noattr $@"

$(GATE_WORK)/dilstim_seq_wake32.sp: $(GATE_WORK)/dilstim_seq_wake32.v scripts/gen_seq_spice.py
	$(PYTHON) scripts/gen_seq_spice.py $< $@ --ports "$(SEQ_PORTS)"
