#!/bin/bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
CONFIG=$ROOT/flow/config.mk
WORK=$ROOT/build/flow
CORES=${FLOW_CORES:-2}

fail() { echo "flow error: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

# CONFIGURATION
# Top, platform and paths come from config.mk, so they are set in one place.
orfs() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" NUM_CORES="$CORES" "$@"; }
TOP=$(orfs print-DESIGN_NAME | sed -n 's/^DESIGN_NAME: //p')
PLATFORM=$(orfs print-PLATFORM | sed -n 's/^PLATFORM: //p')
SLOW_LIB=$(orfs print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
FAST_LIB=$(orfs print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
for value in TOP PLATFORM SLOW_LIB FAST_LIB; do
  [ -n "${!value}" ] || fail "$value not found in $CONFIG"
done

# FLOW
# A stale result must never be timed, so every run starts from nothing.
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
orfs finish >"$WORK/flow.log" 2>&1 || { tail -40 "$WORK/flow.log"; fail "flow step failed, see build/flow/flow.log"; }

RESULTS=$WORK/results/$PLATFORM/$TOP/base
REPORTS=$WORK/reports/$PLATFORM/$TOP/base
LOGS=$WORK/logs/$PLATFORM/$TOP/base
# The platform parses the synthesis period from the SDC and writes 0 when it fails.
period_ps=$(cat "$RESULTS/clock_period.txt" 2>/dev/null || true)
awk -v p="$period_ps" 'BEGIN { exit !(p + 0 > 0) }' || fail "synthesis ran without a clock period"
echo "synthesis_period_ps = $period_ps"

for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.v" "$RESULTS/6_final.spef" "$LOGS/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# ROUTE VIOLATIONS
# The router's last count, checked against its violation report.
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$LOGS/5_2_route.log" | tail -1)
[ -n "$logged" ] || fail "no violation count in 5_2_route.log"
DRC_REPORT=$REPORTS/5_route_drc.rpt
[ -f "$DRC_REPORT" ] || fail "missing $DRC_REPORT"
reported=$(grep -c '^[[:space:]]*violation type' "$DRC_REPORT" || true)
[ "$logged" = "$reported" ] || fail "router log gives $logged violations, its report $reported"
echo "route_violations = $logged"

# TIMING
# OpenSTA on the routed netlist, one corner's Liberty at a time
for corner in slow fast; do
  lib=$SLOW_LIB
  [ $corner = fast ] && lib=$FAST_LIB
  log=$WORK/sta_$corner.log
  KETFE_CORNER=$corner KETFE_LIB=$lib KETFE_TOP=$TOP KETFE_SDC=$ROOT/flow/constraint.sdc \
  KETFE_NETLIST=$RESULTS/6_final.v KETFE_SPEF=$RESULTS/6_final.spef \
    sta -no_init -no_splash -exit "$ROOT/flow/timing.tcl" >"$log" 2>&1 \
    || { tail -20 "$log"; fail "OpenSTA failed at the $corner corner, see build/flow/sta_$corner.log"; }
  ! grep -q '^Error' "$log" || { grep '^Error' "$log"; fail "OpenSTA error at the $corner corner"; }
  grep -E '^(endpoints|unloaded|timed|excluded)' "$log"
  for check in setup hold; do
    line=$(grep -E "^${check}_${corner}_ns = " "$log" || true)
    value=${line#*= }
    [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no ${check} slack at the $corner corner"
    awk -v v="$value" 'BEGIN { exit !(v > -1000 && v < 1000) }' || fail "${check} slack $value at the $corner corner is not a path's"
    echo "$line"
  done
done
