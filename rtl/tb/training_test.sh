#!/bin/sh
# Builds the training testbench with Verilator and runs every case
set -u
here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v verilator >/dev/null 2>&1 || { echo "training_test: verilator not found" >&2; exit 1; }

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
  exit 1
fi

status=0
for name in normal unreachable dead_clock clock_stop restart prbs31; do
  if ! "$work/obj/Vtraining_test" "+case=$name" >"$work/$name.log" 2>&1; then
    status=1
  fi
  grep -v '^- ' "$work/$name.log"
  grep -q "^training_test $name: 0 failures$" "$work/$name.log" || status=1
done
exit $status
