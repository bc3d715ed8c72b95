#!/usr/bin/env bash
set -eu -o pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/dilstim_seq/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
minutes=${FLOW_MINUTES:-20}

: "${FLOW_HOME:?FLOW_HOME is not set}"

# The flow's own make does not see a changed config.mk, so every run starts from an empty
# folder. It runs inside that folder because some steps write to the working directory.
rm -rf "$work"
mkdir -p "$work"

# rtl to routed gds
start=$(date +%s)
if ! (cd "$work" && TMPDIR=/tmp timeout "${minutes}m" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish \
    > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed or ran over $minutes minutes, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  [ -s "$results/$file" ] || { echo "run.sh: no $results/$file" >&2; exit 1; }
done

# timing, one corner loaded at a time
sta_corner() {
  local corner=$1 lib=$2
  STA_CORNER=$corner STA_LIB=$kit_lib/$lib STA_RESULTS=$results STA_SDC=$root/flow/constraint.sdc \
    timeout 5m openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" \
    > "$work/sta_$corner.log" 2>&1 \
    || { echo "run.sh: timing at $corner failed, see $work/sta_$corner.log" >&2; exit 1; }
}
sta_corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib
sta_corner fast sky130_fd_sc_hd__ff_100C_1v95.lib

# stable path for the gate-level benches, written last so that make can trust its date
cp "$results/6_final.v" "$work/dilstim_seq.v"
