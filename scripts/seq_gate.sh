#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus on the routed netlist from the flow, with the
# kit's functional cell models. Prints checks, failures and reset_unknown.
set -u

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/flow/gate}
netlist=${SEQ_NETLIST:-build/flow/dilstim_seq.v}
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
bench=tests/seq/dilstim_seq_tb.sv
reset_bench=tests/seq/dilstim_seq_reset_tb.sv
mkdir -p "$work"

tool=seq_gate
source scripts/seq_common.sh

[ -s "$netlist" ] || die "no netlist at $netlist (make flow builds it)"
grep -q '^module dilstim_seq ' "$netlist" || die "$netlist holds no module dilstim_seq"
for file in primitives.v sky130_fd_sc_hd.v; do
  [ -s "$models/$file" ] || die "no $models/$file"
done

# The cells' registers switch 0.1 ns after their clock, so that the zero-delay clock tree
# sees no race, and an asynchronous clear has reached the outputs when the bench looks
# 1 ns after it.
cells=(-DFUNCTIONAL "-DUNIT_DELAY=#0.1" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")

# the netlist carries no timescale of its own
printf '`timescale 1ns / 1ps\n' > "$work/timescale.v"

# the bench may hold the real-number model around the sequencer
library=()
[ -d model ] && library=(-y model -Y .sv)

compile() {
  local top=$1 out=$2 source=$3
  iverilog -g2012 -s "$top" -o "$out" "${library[@]}" "${cells[@]}" \
    "$work/timescale.v" "$netlist" "$source" > "$out.log" 2>&1 \
    || { cat "$out.log" >&2; die "iverilog failed on $source"; }
}

# self-checking bench
compile dilstim_seq_tb "$work/seq_tb.vvp" "$bench"
timeout 600 vvp -n "$work/seq_tb.vvp" > "$work/bench.log" 2>&1 || die "vvp failed, see $work/bench.log"
failures=$(figure failures "$work/bench.log") || exit 1
checks=$(figure checks "$work/bench.log") || exit 1
[ "$checks" -gt 0 ] || die "the bench made no checks"

# reset test
compile dilstim_seq_reset_tb "$work/seq_reset_tb.vvp" "$reset_bench"
timeout 300 vvp -n "$work/seq_reset_tb.vvp" > "$work/reset.log" 2>&1 || die "vvp failed on the reset test, see $work/reset.log"
unknown=$(figure reset_unknown "$work/reset.log") || exit 1

echo "checks = $checks"
echo "failures = $failures"
echo "reset_unknown = $unknown"
