#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh -- kq_ctrl through the stock ORFS flow
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow.sh: FLOW_HOME does not hold the ORFS flow" >&2
    exit 1
fi

# Every result and log goes under the work folder, never into FLOW_HOME.
rm -rf "$work"
mkdir -p "$work"
export KAZA_QUAD_ROOT=$root

start=$(date +%s)
status=0
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish drc > "$work/flow.log" 2>&1 || status=$?
echo "flow run time: $(( $(date +%s) - start )) s, exit status $status" >> "$work/flow.log"

if [ "$status" -ne 0 ]; then
    echo "run_flow.sh: the flow failed with exit status $status, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
fi
exit "$status"
