#!/bin/sh
# Builds the training testbench with Verilator and runs every case, or the cases named
# Exit 0 when every case passed, 1 when a case failed its checks, 2 when the testbench could not
# be built or a case did not run to its result line. --list prints the case names.
set -u
cases="normal unreachable dead_clock clock_stop restart prbs31 verify_first"
if [ "${1:-}" = "--list" ]; then
  echo "$cases"
  exit 0
fi
[ $# -gt 0 ] && cases="$*"

here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v verilator >/dev/null 2>&1 || { echo "training_test: verilator not found" >&2; exit 2; }

sources="$rtl/scrim_pkg.sv"
for file in "$rtl"/*.sv; do
  [ "$file" = "$rtl/scrim_pkg.sv" ] || sources="$sources $file"
done

# the testbench is behavioural, so only the design is held to lint
# shellcheck disable=SC2086
if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -O2 --Mdir "$work/obj" -I"$rtl" \
     --top-module training_test $sources "$here/training_test.sv" >"$work/build.log" 2>&1; then
  tail -n 30 "$work/build.log" >&2
  echo "training_test: build failed" >&2
  exit 2
fi

status=0
broken=0
for name in $cases; do
  if ! "$work/obj/Vtraining_test" "+case=$name" >"$work/$name.log" 2>&1; then
    echo "training_test: case $name stopped" >&2
    broken=1
  fi
  grep -v '^- ' "$work/$name.log"
  if ! grep -q -E "^training_test $name: [0-9]+ failures$" "$work/$name.log"; then
    echo "training_test: case $name printed no result" >&2
    broken=1
  fi
  grep -q "^training_test $name: 0 failures$" "$work/$name.log" || status=1
done
[ $broken -eq 0 ] || exit 2
exit $status
