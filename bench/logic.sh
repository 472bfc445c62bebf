#!/usr/bin/env bash
# Logic: Icarus reset test, lint and synthesis of both dies, the logic bench around the model and the training testbench
set -euo pipefail
root=$(pwd)
bench=$root/build/cmake/model/scrim_logic_bench
parameters=$root/tests/cases/logic/parameters_tt.txt
out=${SIGNOFF_DIR:?}

fail() {
  echo "logic: $*" >&2
  exit 1
}

[ -x "$bench" ] || fail "$bench is missing, build the C++ tools first"
[ -f "$parameters" ] || fail "$parameters is missing"
for tool in verilator yosys; do
  command -v "$tool" > /dev/null 2>&1 || fail "$tool not found"
done

sources=("rtl/scrim_pkg.sv")
for file in rtl/*.sv; do
  [ "$file" = "rtl/scrim_pkg.sv" ] || sources+=("$file")
done

# Reset test, its line passed on as it is
"$root/rtl/tb/reset_test.sh" > "$out/reset_test.txt" || fail "the reset test did not run, see $out/reset_test.txt"
grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset_test.txt" || fail "the reset test printed no result"

# Lint. Warnings are counted rather than fatal, so that a non-zero exit means the lint itself failed.
warnings=0
for top in scrim_rx scrim_tx; do
  log=$out/lint_$top.txt
  if ! verilator --lint-only -Wall -Wno-fatal -Irtl "${sources[@]}" --top-module "$top" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "lint of $top did not run"
  fi
  if grep -q '^%Error' "$log"; then
    fail "lint of $top reported errors, see $log"
  fi
  count=$(grep -c '^%Warning' "$log" || true)
  warnings=$((warnings + count))
done
echo "lint_warnings = $warnings"

# Synthesis, the cell count of the last statistics printed
for top in scrim_rx scrim_tx; do
  log=$out/synth_$top.txt
  if ! yosys -p "read_slang ${sources[*]} --top $top; synth -top $top; stat" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "synthesis of $top failed"
  fi
  cells=$(awk -v top="=== $top ===" '
    $0 ~ top { inside = 1; next }
    /^=== / { inside = 0 }
    inside && $2 == "cells" && $1 ~ /^[0-9]+$/ { last = $1; inside = 0 }
    END { print last }' "$log")
  [ -n "$cells" ] || fail "no cell count for $top in $log"
  echo "synth_cells_${top#scrim_} = $cells"
done

# Logic bench
cd "$out"
"$bench" --params "$parameters" > logic_bench.txt || {
  cat logic_bench.txt
  fail "scrim_logic_bench stopped"
}
for figure in failures cases; do
  [ "$(grep -c -E "^$figure = [0-9]+$" logic_bench.txt)" -eq 1 ] || fail "scrim_logic_bench printed no $figure line"
done
failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' logic_bench.txt)
cases=$(sed -n -E 's/^cases = ([0-9]+)$/\1/p' logic_bench.txt)

# Training testbench. Its exit is 1 when a case failed its checks, which is counted below, and
# anything else but 0 means it could not be built or run.
training_test=$root/rtl/tb/training_test.sh
training_cases=$("$training_test" --list) || fail "the training testbench gave no list of cases"
[ -n "$training_cases" ] || fail "the training testbench listed no case"
training_status=0
TIMEFORMAT='%R %U %S'
{ time "$training_test" > training_test.txt 2>&1 || training_status=$?; } 2> training_test_time.txt
if [ "$training_status" -gt 1 ]; then
  tail -n 20 training_test.txt >&2
  fail "the training testbench could not be built or run, see $out/training_test.txt"
fi
read -r training_wall training_user training_system < training_test_time.txt
for name in $training_cases; do
  results=$(grep -c -E "^training_test $name: [0-9]+ failures$" training_test.txt || true)
  [ "$results" -eq 1 ] || fail "the training testbench printed $results results for case $name"
done

# Each case's checks that failed are the FAIL lines printed ahead of its result
training_report=$(awk '
  /^FAIL / { misses[++count] = substr($0, 6); next }
  /^training_test [a-z0-9_]+: [0-9]+ failures$/ {
    name = $2
    sub(/:$/, "", name)
    gsub(/_/, "-", name)
    printf "# case training-test %s: %s, %s failed checks\n", name, ($3 == 0 ? "pass" : "fail"), $3
    for (i = 1; i <= count; i++) printf "# miss: training-test %s: %s\n", name, misses[i]
    count = 0
  }' training_test.txt)
training_failed=$(grep -c -E '^# case training-test [a-z0-9-]+: fail' <<< "$training_report" || true)
training_count=$(wc -w <<< "$training_cases")

sed -E '/^(failures|cases) = /d' logic_bench.txt
echo "$training_report"
awk -v n="$training_count" -v w="$training_wall" -v u="$training_user" -v s="$training_system" \
  'BEGIN { printf "# training testbench: %d cases, %.1f s wall, %.1f s CPU\n", n, w, u + s }'
echo "failures = $((failures + training_failed))"
echo "cases = $((cases + training_count))"
