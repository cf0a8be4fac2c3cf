#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow")
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

export PDK_ROOT=/opt/pdk
export PDK=ihp-sg13g2
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export SLACK_FILE=$work/slack.txt

design=ihp-sg13g2/calibration/base
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

# FRESH RUN
# Make runs in the run folder because some steps write into the current one.
rm -rf "$work/logs/$design" "$work/objects/$design" "$work/reports/$design" "$work/results/$design"
rm -f "$SLACK_FILE"
cd "$work"

# FLOW
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  fail "ORFS failed, see $work/flow.log"
fi

# ROUTER VIOLATIONS
route_log=$work/logs/$design/5_2_route.log
[[ -f $route_log ]] || fail "no detailed route log"
violations=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

# SLACK AT BOTH CORNERS
# The session writes its slacks last, so a slack file shows that it finished.
"${orfs[@]}" run RUN_SCRIPT="$flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > timing.log 2>&1 \
  || fail "timing session failed, see $work/timing.log"
[[ -f $SLACK_FILE ]] || fail "timing session left no slacks, see $work/timing.log"

worst_slack() {
  local kind=$1
  awk -v kind="$kind" '
    $1 == kind && $3 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && $3 + 0 < 1e6 {
      found[$2] = 1
      if (!seen || $3 + 0 < worst) { worst = $3 + 0; seen = 1 }
    }
    END {
      if (!found["slow"] || !found["fast"]) exit 1
      printf "%.3f\n", worst
    }' "$SLACK_FILE"
}

setup=$(worst_slack setup) || fail "no finite setup slack at both corners in $SLACK_FILE"
hold=$(worst_slack hold) || fail "no finite hold slack at both corners in $SLACK_FILE"

# FIGURES
echo "router_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
