#!/usr/bin/env bash
# Lane time step against a 1 ps reference on a window where the receiver runs
set -euo pipefail
root=$(pwd)
check=$root/build/cmake/measure/scrim_step_check
[ -x "$check" ] || { echo "step check: build the C++ tools first" >&2; exit 1; }
window_from=${1:-5e-9}
window_to=${2:-10e-9}
out=$root/build/stepcheck
rm -rf "$out"
mkdir -p "$out"

# Both runs side by side, each in its own run folder with one thread
LANE_STOP=$window_to LANE_STEP=2p signoff sim signoff/scrim.toml lane --corner tt --at wire_x=1 > "$out/run.log" 2>&1 &
run=$!
LANE_STOP=$window_to LANE_STEP=1p signoff sim bench/studies.toml lane --corner tt > "$out/reference.log" 2>&1 &
reference=$!
# signoff sim reports the lane's rows as not measured, because the window is not compared,
# so each run is judged by its own log line and its raw file.
wait $run || true
wait $reference || true
raw_run=$(find build/signoff/scrim.sim.lane -name lane.raw -path '*tt*' | head -1)
raw_reference=$(find build/signoff/studies.sim.lane -name lane.raw -path '*tt*' | head -1)
if [ -z "$raw_run" ] || [ -z "$raw_reference" ] ||
   ! grep -q "not compared" "$(dirname "$raw_run")/command.log" ||
   ! grep -q "not compared" "$(dirname "$raw_reference")/command.log"; then
  echo "step check: a lane run failed, see $out/run.log and $out/reference.log" >&2
  exit 1
fi

"$check" --raw "$raw_run" --reference "$raw_reference" \
  --slicer-p xslice.xdata.ctle_p --slicer-n xslice.xdata.ctle_n \
  --clock xslice.xdata.clock_even --clock xslice.xdata.clock_odd_b \
  --from "$window_from" --to "$window_to" \
  --sample wire_clock:odd0,even0,odd1,even1,odd2,even2,odd3,even3 | tee "$out/result.txt"
