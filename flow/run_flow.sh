#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh   controller through the stock flow, then its figures
# ----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-2}

export FOGSAR_ROOT="$root"

# Place and route
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

# Figures from the routed design
python3 "$root/flow/report.py" "$work"
