#!/usr/bin/env bash
# Doubled wire loads outside CI: the lane at tt, ss and ff and the slicer at tt and ff with wire_x = 2
set -euo pipefail
cd "$(dirname "$0")/.."

out=$PWD/build/wires
runs=(${WIRES_RUNS:-lane.ss lane.tt lane.ff slicer.tt slicer.ff})
jobs=${WIRES_JOBS:-4}

if [ ! -x build/cmake/model/scrim_model ]; then
  echo "wires: build the C++ tools first (make cpp)" >&2
  exit 1
fi
mkdir -p "$out"
{
  echo "commit $(git rev-parse HEAD 2>/dev/null || echo unknown)"
  echo "uncommitted:"
  git status --short 2>/dev/null || true
} > "$out/tree.txt"

# One bench at two corners would share one run folder, so every run gets a copy of
# the tree with the built tools.
run_one() {
  local bench=${1%.*} corner=${1#*.} tree=$out/tree.$1 status
  rm -rf "$tree" "$out/$1.txt" "$out/$1.status"
  mkdir -p "$tree/build"
  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$tree"
  cp -a build/cmake "$tree/build/"

  local TIMEFORMAT='%U %S %R'
  (cd "$tree" && time signoff sim signoff/scrim.toml "$bench" --corner "$corner" --at wire_x=2 \
      > "$out/$1.txt" 2>&1) 2> "$out/$1.time" && status=0 || status=$?
  awk -v s=$status '{ printf "exit %d after %.1f CPU-s, %.0f s\n", s, $1 + $2, $3 }' "$out/$1.time" > "$out/$1.status"
  echo "wires: $bench at $corner, $(cat "$out/$1.status")"
}

for run in "${runs[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
    wait -n || true
  done
  run_one "$run" &
done
wait

# A run that failed must not leave its figures looking valid.
failed=0
for run in "${runs[@]}"; do
  if ! grep -q '^exit 0 ' "$out/$run.status"; then
    echo "wires: $run failed, see $out/$run.txt" >&2
    failed=1
  fi
done
exit $failed
