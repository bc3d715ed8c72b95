IVERILOG ?= iverilog
VERILATOR ?= verilator

SEQ_RTL := rtl/dilstim_seq.sv rtl/dilstim_clock_gate.sv
SEQ_COSIM := rtl/dilstim_seq_cosim.sv

.PHONY: rtl seq-test

# plain ngspice lowercases the d_cosim argument $ROOT/build/rtl/dilstim_seq.vvp,
# so a link under $root lets a deck run from the project root as well as under signoff
rtl: build/rtl/dilstim_seq.vvp build/rtl/lint.stamp
	mkdir -p '$$root/build/rtl'
	ln -sfn ../../../build/rtl/dilstim_seq.vvp '$$root/build/rtl/dilstim_seq.vvp'

build/rtl/dilstim_seq.vvp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -s dilstim_seq_cosim -o $@ $^

build/rtl/lint.stamp: $(SEQ_COSIM) $(SEQ_RTL)
	mkdir -p build/rtl
	$(VERILATOR) --lint-only -Wall --top-module dilstim_seq_cosim $^
	touch $@

seq-test:
	bash scripts/seq_bench.sh
