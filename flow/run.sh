#!/usr/bin/env bash
# Scrim logic through the stock flow: the RX die around sixteen hardened rx_wire tiles, and the TX die flat.
# "flow/run.sh tile" takes the tile alone through synthesis and floorplan, the shortest flow run, for the tile's own rows.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
scope=${1:-dies}
out=${SIGNOFF_DIR:-$root/build/flow_run}
# The two dies run side by side, so each takes half the machine's threads. signoff sets
# OMP_NUM_THREADS=1 for every bench, which nproc obeys, and on one thread a die the RX die
# alone took 70 minutes of wall time, so the count is taken without it.
threads=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
cores=${FLOW_CORES:-$(( threads > 1 ? threads / 2 : 1 ))}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the stock flow"
mkdir -p "$out"
out=$(cd "$out" && pwd)
export SCRIM_ROOT=$root

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

run_flow() {
  local design=$1 target=$2 home=$out/$1
  rm -rf "$home"
  mkdir -p "$home"
  echo "flow: $design to $target on $cores threads, log $home/make.log" >&2
  if ! make -C "$home" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$design/config.mk" \
       WORK_HOME="$home" NUM_CORES="$cores" "$target" > "$home/make.log" 2>&1; then
    tail -n 30 "$home/make.log" >&2
    fail "the flow stopped on $design, see $home/make.log"
  fi
}

# metric from a stage's JSON: file key
metric() {
  [ -f "$1" ] || fail "$1 is missing"
  local value
  value=$(awk -v key="\"$2\":" '$1 == key { sub(/,$/, "", $2); print $2; exit }' "$1")
  [[ $value =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || fail "no number for $2 in $1"
  echo "$value"
}

# name = number, or the bench stops, since a step that failed inside $( ) leaves the value empty
figure() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no value for $1"
  echo "$1 = $2"
}

ns() {
  awk -v ps="$1" 'BEGIN { printf "%.4f", ps / 1000 }'
}

# CPU-s and peak memory of every step, from the line the flow ends each log with
costs() {
  local logs=("$@")
  [ ${#logs[@]} -gt 0 ] || fail "no step logs"
  awk '/^Elapsed time: .*CPU time: user .* sys .*Peak memory: [0-9]+KB/ {
         for (i = 1; i <= NF; i++) {
           if ($i == "user") cpu += $(i + 1)
           if ($i == "sys") cpu += $(i + 1)
           if ($i == "memory:") { kb = $(i + 1); sub(/KB\.?$/, "", kb); if (kb + 0 > peak) peak = kb + 0 }
         }
         steps++
       }
       END { if (steps == 0) exit 1; printf "%.1f %.3f\n", cpu, peak / 1048576 }' "${logs[@]}" \
    || fail "no step costs in the flow's logs"
}

# children's user and system time as bash's times prints them (1m2.5s 0m3.1s)
cpu_minutes() {
  awk '{ total = 0
         for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] }
         printf "%.1f", total / 60; found = 1 }
       END { if (!found) exit 1 }' || fail "bash printed no times"
}

synth_cells() {
  local stat=$1/synth_stat.txt
  [ -f "$stat" ] || fail "$stat is missing"
  awk '$NF == "cells" && $1 ~ /^[0-9]+$/ { print $1; found = 1; exit } END { if (!found) exit 1 }' "$stat" \
    || fail "no cell count in $stat"
}

if [ "$scope" = tile ]; then
  run_flow rx/rx_wire floorplan
  logs=$out/rx/rx_wire/logs/asap7/scrim_rx_rx_wire/base
  figure tile_setup_slack_ns "$(ns "$(metric "$logs/2_1_floorplan.json" floorplan__timing__setup__ws)")"
  read -r _ memory < <(costs "$logs"/*.log)
  times > "$out/times.txt"
  figure tile_cpu_minutes "$(sed -n 2p "$out/times.txt" | cpu_minutes)"
  figure tile_peak_memory_gb "$memory"
  exit 0
fi
[ "$scope" = dies ] || fail "unknown scope $scope (dies or tile)"

# Both dies at once, each on the bench's threads, since most steps of the flow run on one
run_flow rx finish &
rx_flow=$!
run_flow tx finish &
tx_flow=$!
rx_status=0
tx_status=0
wait $rx_flow || rx_status=$?
wait $tx_flow || tx_status=$?
[ $rx_status -eq 0 ] || fail "the RX die's flow failed"
[ $tx_status -eq 0 ] || fail "the TX die's flow failed"

# The RX die's slow and fast scenes must time the tile with its own slow and fast Liberty.
tile_results=$out/rx/results/asap7/scrim_rx_rx_wire/base
for corner in slow fast; do
  [ -s "$tile_results/rx_wire_$corner.lib" ] || fail "the tile's $corner Liberty is missing"
  grep -q "^read_liberty -corner $corner $tile_results/rx_wire_$corner.lib\$" \
    "$out/rx/logs/asap7/scrim_rx/base/6_report.log" \
    || fail "the RX die's $corner scene did not read the tile's $corner Liberty"
done

worst_setup=
worst_hold=
violations=0
for design in rx_wire:rx:scrim_rx_rx_wire rx:rx:scrim_rx tx:tx:scrim_tx; do
  IFS=: read -r name home nickname <<< "$design"
  logs=$out/$home/logs/asap7/$nickname/base
  reports=$out/$home/reports/asap7/$nickname/base
  for corner in slow fast; do
    setup=$(metric "$logs/6_report.json" "finish__timing__setup__ws__scene:$corner")
    hold=$(metric "$logs/6_report.json" "finish__timing__hold__ws__scene:$corner")
    figure ${name}_setup_slack_${corner}_ns "$(ns "$setup")"
    figure ${name}_hold_slack_${corner}_ns "$(ns "$hold")"
    worst_setup=$(awk -v a="$setup" -v b="${worst_setup:-$setup}" 'BEGIN { print (a < b) ? a : b }')
    worst_hold=$(awk -v a="$hold" -v b="${worst_hold:-$hold}" 'BEGIN { print (a < b) ? a : b }')
  done
  markers=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
  violations=$((violations + markers))
  figure ${name}_route_violations "$markers"
  figure ${name}_cells "$(synth_cells "$reports")"
  figure ${name}_instances "$(metric "$logs/6_report.json" finish__design__instance__count__stdcell)"
  figure ${name}_die_area_um2 "$(metric "$logs/6_report.json" finish__design__die__area)"
done

figure setup_slack_ns "$(ns "$worst_setup")"
figure hold_slack_ns "$(ns "$worst_hold")"
figure route_violations "$violations"

# CPU of every process the bench waited for. The dies run side by side, so the peak memory
# is taken as the sum of each die's largest step.
read -r _ rx_memory < <(costs "$out"/rx/logs/asap7/*/base/*.log)
read -r _ tx_memory < <(costs "$out"/tx/logs/asap7/*/base/*.log)
memory=$(awk -v a="$rx_memory" -v b="$tx_memory" 'BEGIN { if (a == "" || b == "") exit 1; printf "%.3f", a + b }') \
  || fail "no peak memory for one of the dies"
times > "$out/times.txt"
figure cpu_minutes "$(sed -n 2p "$out/times.txt" | cpu_minutes)"
figure peak_memory_gb "$memory"
