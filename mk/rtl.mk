IVERILOG ?= iverilog
VERILATOR ?= verilator

SEQ_RTL := rtl/dilstim_seq.sv rtl/dilstim_clock_gate.sv
SEQ_COSIM := rtl/dilstim_seq_cosim.sv

.PHONY: rtl seq-test

rtl: build/rtl/dilstim_seq.vvp build/rtl/lint.stamp

build/rtl/dilstim_seq.vvp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s dilstim_seq_cosim -o $@ $^

build/rtl/lint.stamp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(VERILATOR) --lint-only -Wall --top-module dilstim_seq_cosim $^
	touch $@

seq-test:
	bash scripts/seq_bench.sh
