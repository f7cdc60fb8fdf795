#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/chm_sar/base
logs=$work/logs/sky130hd/chm_sar/base
reports=$work/reports/sky130hd/chm_sar/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
command -v openroad > /dev/null || fail "openroad is not on the path"

# FLOW
rm -rf "$work"
mkdir -p "$work/report"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "the flow failed, see $work/flow.log"
fi

# REPORT SESSIONS
# Each session reads the corner's Liberty and the extraction rules that the flow itself used.
setting() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "print-$1" | sed -n "s/^$1: //p"
}
export FLOW_RESULTS=$results FLOW_OUT=$work/report FLOW_SDC=$root/flow/constraint.sdc
FLOW_LIB_SLOW=$(setting SLOW_LIB_FILES)
FLOW_LIB_FAST=$(setting FAST_LIB_FILES)
FLOW_RCX_RULES=$(setting RCX_RULES)
export FLOW_LIB_SLOW FLOW_LIB_FAST FLOW_RCX_RULES
[ -n "$FLOW_LIB_SLOW" ] && [ -n "$FLOW_LIB_FAST" ] && [ -n "$FLOW_RCX_RULES" ] ||
  fail "the flow names no slow or fast Liberty, or no extraction rules"
for file in $FLOW_LIB_SLOW $FLOW_LIB_FAST $FLOW_RCX_RULES; do
  [ -f "$file" ] || fail "the flow's file $file is missing"
done
for session in slow fast layout; do
  log=$work/report/$session.log
  if ! FLOW_REPORT=$session FLOW_FIGURES=$work/report/$session.txt \
      openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the $session report failed, see $log"
  fi
done

figure() {
  local file=$work/report/$1.txt value
  value=$(awk -v name="$2" '$1 == name { print $2 }' "$file" 2> /dev/null)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no figure $2 in $file"
  echo "$value"
}

# ROUTING VIOLATIONS
# The last count that the detailed router logs is the final one, and its report lists each violation.
[ -f "$logs/5_2_route.log" ] || fail "$logs/5_2_route.log is missing"
drc_log=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"
drc_listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc_log" = "$drc_listed" ] || fail "the router logs $drc_log violations and its report lists $drc_listed"

antennas=$(figure layout antennas)
slow=$(figure slow worst_slack_ns)
fast=$(figure fast worst_slack_ns)
cells=$(figure layout cell_count)
core=$(figure layout core_area_um2)
die=$(figure layout die_area_um2)

echo "worst_slack_slow_ns = $slow"
echo "worst_slack_fast_ns = $fast"
echo "violations = $((drc_log + antennas))"
echo "cell_count = $cells"
echo "core_area_um2 = $core"
echo "die_area_um2 = $die"
