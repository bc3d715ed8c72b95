# helpers shared by scripts/seq_bench.sh and scripts/seq_gate.sh; source it after setting
# the script's name in $tool

die() {
  echo "$tool: $*" >&2
  exit 1
}

# value of the one line "name = N" in a log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log")
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "no single '$name' line in $log"
  printf '%s\n' "${lines##* }"
}
