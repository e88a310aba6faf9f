#!/usr/bin/env bash
# ==============================================================================
# tally_counter_flow.sh
# Frame counter through OpenROAD, then violations and slacks
# ==============================================================================
set -euo pipefail
: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/tally_counter/config.mk
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
export TMPDIR=/tmp

fail() {
  echo "flow: $1" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$(date +%s)

make -C "$FLOW_HOME" DESIGN_CONFIG="$config" NUM_CORES=2 WORK_HOME="$run" \
  LOG_DIR="$run/logs" OBJECTS_DIR="$run/objects" \
  REPORTS_DIR="$run/reports" RESULTS_DIR="$run/results" \
  finish drc > "$run/flow.log" 2>&1 \
  || { tail -n 30 "$run/flow.log" >&2; fail "OpenROAD flow failed, see $run/flow.log"; }

# ------------------------------------------------------------------------------
# Routed timing
# ------------------------------------------------------------------------------

# Liberty of each corner as config.mk gives it to the flow
corner_lib() {
  printf 'print:\n\t@echo $(%s_LIB_FILES)\n' "${1^^}" | make -s -f "$config" -f - print
}

for corner in slow fast; do
  lib=$(corner_lib "$corner")
  [ -f "$lib" ] || fail "no Liberty file for the $corner corner"
  TALLY_CORNER=$corner TALLY_LIB=$lib TALLY_RESULTS=$run/results \
  TALLY_SDC=$root/flow/tally_counter/constraint.sdc \
    sta -no_splash -exit "$root/flow/tally_counter/sta.tcl" \
    > "$run/reports/sta_$corner.rpt" 2>&1 \
    || fail "timing at the $corner corner failed, see $run/reports/sta_$corner.rpt"
done

echo "flow: OpenROAD and timing took $(( $(date +%s) - start )) s" >&2

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
cd "$root"
exec python3 -m tally.flow "$run"
