#!/usr/bin/env bash
# Clock path delay from the restore input to the slicer clocks, over all 128 codes
set -euo pipefail
deck_dir=$(cd "$(dirname "$0")" && pwd)
cd "$SIGNOFF_DIR"

printf '.include %s\n.include %s\n' "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > delay_cells.inc

# self-bias point of the restore input, from its own operating point
if ! ngspice -b "$deck_dir/delay_bias.sp" > bias.log 2>&1; then
  echo "delay: restore operating point failed, see $SIGNOFF_DIR/bias.log" >&2
  exit 1
fi
bias=$(awk '/^v\(xrestore.gp\) = / { print $3 }' bias.log)
if [ -z "$bias" ]; then
  echo "delay: no restore bias in $SIGNOFF_DIR/bias.log" >&2
  exit 1
fi
printf '.param restore_bias=%s\n' "$bias" > delay_bias.inc

# CPU time of the run, user and system
TIMEFORMAT='%U %S'
if ! { time ngspice -b "$deck_dir/delay.sp" > delay.log 2>&1; } 2> cpu.txt; then
  echo "delay: ngspice failed, see $SIGNOFF_DIR/delay.log" >&2
  exit 1
fi
if grep -Eiq "failed|error|abort|too small|no such" delay.log; then
  grep -Ei "failed|error|abort|too small|no such" delay.log | head -5 >&2
  exit 1
fi

awk '
  $1 == "result" && NF == 3 { delay[$2] = $3; count++ }
  $1 == "insertion" { insertion = $2 }
  $1 == "line_power" { line = $2 }
  $1 == "trunk_power" { trunk = $2 }
  END {
    if (count != 128 || insertion == "" || line == "" || trunk == "") {
      print "delay: missing results in delay.log" > "/dev/stderr"; exit 1
    }
    maxstep = -1e9; minstep = 1e9
    for (k = 1; k < 128; k++) {
      step = delay[k] - delay[k - 1]
      if (step > maxstep) maxstep = step
      if (step < minstep) minstep = step
    }
    for (k = 0; k < 128; k++) printf "%d %.4f\n", k, delay[k] > "delay_codes.txt"
    printf "range_ui = %.4f\n", (delay[127] - delay[0]) / 83.3333
    printf "max_step_ps = %.4f\n", maxstep
    printf "min_step_ps = %.4f\n", minstep
    printf "insertion_delay_ps = %.3f\n", insertion
    printf "line_energy_pj_per_bit = %.4f\n", line * 1e-6 / 12e9 * 1e12
    printf "clock_share_energy_pj_per_bit = %.4f\n", trunk / 16 * 1e-6 / 12e9 * 1e12
  }' delay.log
