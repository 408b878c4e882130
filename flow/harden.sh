#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
export TMPDIR=/tmp

fail() {
  echo "harden: $*" >&2
  exit 1
}

orfs() {
  make --no-print-directory --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
  local value
  value=$(orfs "print-$1" | sed -n "s/^$1: //p")
  [[ -n $value ]] || fail "the flow has no $1"
  echo "$value"
}

[[ -f ${FLOW_HOME:-}/Makefile ]] || fail "no OpenROAD flow at FLOW_HOME '${FLOW_HOME:-}'"
command -v openroad >/dev/null || fail "openroad not found"

# flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! orfs finish >make.log 2>&1; then
  tail -n 30 make.log >&2
  fail "flow failed, see $work/make.log"
fi
logs=$(setting LOG_DIR)
results=$(setting RESULTS_DIR)

# router violations
[[ -f $logs/5_2_route.json ]] || fail "missing $logs/5_2_route.json"
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count '$violations'"

# slack, one corner loaded at a time
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [[ -f $results/$file ]] || fail "missing $results/$file"
done
cat >corner_slack.tcl <<TCL
read_db $results/6_final.odb
read_liberty \$::env(CORNER_LIBERTY)
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach {check type} {setup max hold min} {
  set slack [sta::worst_slack -\$type]
  if {abs(\$slack) > 1e6} {
    error "\$check slack \$slack, no constrained path"
  }
  puts [format "%s_slack = %.4f" \$check \$slack]
}
TCL

declare -A figures
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  [[ -f $liberty ]] || fail "missing $corner Liberty '$liberty'"
  CORNER_LIBERTY=$liberty openroad -no_init -no_splash -exit corner_slack.tcl \
    >"sta_$corner.log" 2>&1 || fail "timing at $corner failed, see $work/sta_$corner.log"
  for check in setup hold; do
    value=$(sed -n "s/^${check}_slack = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "sta_$corner.log")
    [[ -n $value ]] || fail "no $check slack at $corner in $work/sta_$corner.log"
    figures[${check}_$corner]=$value
  done
done

echo "route_violations = $violations"
for corner in slow fast; do
  for check in setup hold; do
    echo "${check}_slack_${corner}_ns = ${figures[${check}_$corner]}"
  done
done
