#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   controller testbench and reset test in Icarus
# ----------------------------------------------------------------------------
set -u

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
status=0

# name, testbench, figure it must print
for run in "bench sar_ctrl_tb failures" "reset sar_ctrl_reset_tb unknown_outputs"; do
  set -- $run
  name=$1 top=$2 figure=$3

  if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" -s "$top" \
       rtl/sar_ctrl.sv "benches/logic/$top.sv" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "$name: compilation failed" >&2
    status=1
    continue
  fi

  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    tail -20 "$out/$name.log" >&2
    echo "$name: simulation failed" >&2
    status=1
    continue
  fi

  # The figure must be printed once, as a whole number
  line=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log")
  if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
    tail -20 "$out/$name.log" >&2
    echo "$name: no single '$figure = N' line" >&2
    status=1
    continue
  fi
  grep -E '^(FAIL|UNKNOWN)' "$out/$name.log" | head -20
  echo "$line"
done

exit $status
