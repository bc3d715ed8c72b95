IVERILOG ?= iverilog
VERILATOR ?= verilator

SEQ_RTL := rtl/dilstim_seq.sv rtl/dilstim_clock_gate.sv
SEQ_COSIM := rtl/dilstim_seq_cosim.sv

.PHONY: rtl seq-test

rtl: build/rtl/dilstim_seq.vvp build/rtl/dilstim_seq_wake32.vvp build/rtl/lint.stamp

# the product's sequencer, WAKE 1024 cycles
build/rtl/dilstim_seq.vvp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s dilstim_seq_cosim -o $@ $^

# a bench build with a 32-cycle WAKE, for the benches that start from a discharged
# electrode and judge the pulse after it (benches/seq_wake32.sp says which)
build/rtl/dilstim_seq_wake32.vvp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s dilstim_seq_cosim -P dilstim_seq_cosim.WakeCycles=32 -o $@ $^

build/rtl/lint.stamp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(VERILATOR) --lint-only -Wall --top-module dilstim_seq_cosim $^
	touch $@

seq-test:
	bash scripts/seq_bench.sh
