#!/bin/sh
# ----------------------------------------------------------------------------
# run_flow.sh   controller through the stock flow, then its figures
# ----------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-2}

export FOGSAR_ROOT="$root"

# Timing corners
# At 1.60 V the cold slow library is slower than the hot one on this
# controller, and the cold fast library gives the least hold slack.
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export SLOW_LIB_FILES="$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
export FAST_LIB_FILES="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
for file in "$SLOW_LIB_FILES" "$FAST_LIB_FILES"; do
  [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# Place and route
# Earlier stages are removed first, because the flow's make does not track
# config.mk or the Liberty choice and would reuse them.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, log in $work/flow.log" >&2
  exit 1
fi

# Figures from the routed design
python3 "$root/flow/report.py" "$work"
