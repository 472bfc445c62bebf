#!/usr/bin/env bash
# Logic: Icarus reset test, lint and synthesis of both dies, then the logic bench around the model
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
cat logic_bench.txt
