#!/usr/bin/env bash
# Sequencer testbench (the sequencer inside the channel model, into the bench load) in
# Icarus and Verilator, reset test on the bare sequencer in Icarus, and both in Icarus on
# the routed netlist (make flow). Prints failures and reset_unknown, every run added.
set -u

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/seq}
mkdir -p "$work"

rtl=(rtl/dilstim_seq.sv rtl/dilstim_clock_gate.sv)
model=(model/dilstim_model.sv model/dilstim_randles.sv)
bench=tests/seq/dilstim_seq_tb.sv
reset_bench=tests/seq/dilstim_seq_reset_tb.sv

tool=seq_bench
source scripts/seq_common.sh

# icarus
iverilog -g2012 -s dilstim_seq_tb -o "$work/seq_tb.vvp" "${rtl[@]}" "${model[@]}" "$bench" || die "iverilog failed"
timeout 300 vvp -n "$work/seq_tb.vvp" > "$work/icarus.log" 2>&1 || die "vvp failed, see $work/icarus.log"
icarus=$(figure failures "$work/icarus.log") || exit 1
echo "icarus: $icarus failed of $(figure checks "$work/icarus.log") checks"

# verilator
timeout 600 verilator --binary --timing -j 2 -Mdir "$work/verilator" --top-module dilstim_seq_tb \
  "${rtl[@]}" "${model[@]}" "$bench" > "$work/verilator_build.log" 2>&1 || die "verilator failed, see $work/verilator_build.log"
timeout 300 "$work/verilator/Vdilstim_seq_tb" > "$work/verilator.log" 2>&1 || die "verilated bench failed, see $work/verilator.log"
verilated=$(figure failures "$work/verilator.log") || exit 1
echo "verilator: $verilated failed of $(figure checks "$work/verilator.log") checks"

# reset test, icarus only because it looks for x and z
iverilog -g2012 -s dilstim_seq_reset_tb -o "$work/seq_reset_tb.vvp" "${rtl[@]}" "$reset_bench" || die "iverilog failed on the reset test"
timeout 300 vvp -n "$work/seq_reset_tb.vvp" > "$work/reset.log" 2>&1 || die "vvp failed, see $work/reset.log"
unknown=$(figure reset_unknown "$work/reset.log") || exit 1

# both again on the routed netlist from the flow, icarus
SIGNOFF_DIR=$work/gate bash scripts/seq_gate.sh > "$work/gate.log" 2>&1 || die "gate-level run failed, see $work/gate.log"
gate=$(figure failures "$work/gate.log") || exit 1
gate_unknown=$(figure reset_unknown "$work/gate.log") || exit 1
echo "routed netlist: $gate failed of $(figure checks "$work/gate.log") checks, $gate_unknown unknown after reset"

echo "failures = $((icarus + verilated + gate))"
echo "reset_unknown = $((unknown + gate_unknown))"
