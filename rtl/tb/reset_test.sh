#!/bin/sh
# Icarus reset test of both dies, prints reset_unknown_outputs = N
set -u
here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v iverilog >/dev/null 2>&1 || { echo "reset_test: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "reset_test: vvp not found" >&2; exit 1; }

sources="$rtl/scrim_pkg.sv"
for file in "$rtl"/*.sv; do
  [ "$file" = "$rtl/scrim_pkg.sv" ] || sources="$sources $file"
done

# shellcheck disable=SC2086
if ! iverilog -g2012 -o "$work/reset_test.vvp" -s reset_test $sources "$here/reset_test.sv" >"$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "reset_test: compilation failed" >&2
  exit 1
fi

if ! vvp -n "$work/reset_test.vvp" >"$work/run.log" 2>&1; then
  tail -n 20 "$work/run.log" >&2
  echo "reset_test: simulation failed" >&2
  exit 1
fi

line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/run.log")
if [ -z "$line" ] || [ "$(printf '%s\n' "$line" | wc -l)" -ne 1 ]; then
  tail -n 20 "$work/run.log" >&2
  echo "reset_test: result line missing" >&2
  exit 1
fi
if grep -q -E 'FATAL|ERROR' "$work/run.log"; then
  tail -n 20 "$work/run.log" >&2
  echo "reset_test: simulation reported an error" >&2
  exit 1
fi

echo "$line"
