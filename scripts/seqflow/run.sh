#!/usr/bin/env bash
# usage: scripts/seqflow/run.sh WORK_DIR
set -euo pipefail

fail() {
  echo "seqflow: $*" >&2
  exit 1
}

[[ $# -eq 1 ]] || { echo "usage: $0 WORK_DIR" >&2; exit 2; }
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
orfs=$work/orfs
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$here/config.mk" WORK_HOME="$orfs")

# flow
rm -rf "$orfs"
mkdir -p "$orfs"
if ! /usr/bin/time -f '%e %U %S' -o "$work/flow.time" "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
read -r wall user system < <(tail -n 1 "$work/flow.time")
echo "seqflow: flow took ${wall} s wall, $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s CPU" >&2

results=$orfs/results/ihp-sg13g2/seqflow/base
logs=$orfs/logs/ihp-sg13g2/seqflow/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# timing, one corner a session
libs() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
figures=()
for corner in slow fast; do
  corner_libs=$(libs "${corner^^}_LIB_FILES") || fail "the flow names no Liberty for $corner"
  [[ -n ${corner_libs// /} ]] || fail "the flow names no Liberty for $corner"
  SEQFLOW_CORNER=$corner SEQFLOW_LIBS=$corner_libs SEQFLOW_RESULTS=$results \
  SEQFLOW_SDC=$here/sequencer.sdc \
    openroad -no_splash -no_init -threads 1 -exit "$here/time_corner.tcl" \
    > "$work/timing_$corner.log" 2>&1 \
    || fail "$(grep -m 1 '^seqflow: ' "$work/timing_$corner.log" | cut -c 10- || echo "timing at $corner failed, see $work/timing_$corner.log")"
  for check in setup hold; do
    line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/timing_$corner.log") \
      || fail "no ${check} slack at $corner in $work/timing_$corner.log"
    figures+=("$line")
  done
done

# Route violations are the detailed router's last count of DRC errors plus the
# nets that break the antenna rule after it.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || fail "no violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count: $violations"

printf '%s\n' "${figures[@]}"
echo "route_violations = $violations"
