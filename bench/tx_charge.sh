#!/usr/bin/env bash
# Data driver's supply charge on a supply of its own at tt, outside CI: the tx_charge deck, then the lane's fit on each run
set -euo pipefail
cd "$(dirname "$0")/.."

out=${TX_CHARGE_OUT:-$PWD/build/tx_charge}
measure=build/cmake/measure/scrim_lane_measure
if [ ! -x "$measure" ]; then
  echo "tx_charge: build the C++ tools first (make cpp)" >&2
  exit 1
fi

signoff sim bench/studies.toml tx_charge --corner tt -j 1 --out "$out" | tee "$out.txt"
folder=$out/spec/tx_charge/tt
if grep -Eiq "error|aborted|too small" "$folder/run.log"; then
  echo "tx_charge: ngspice failed, see $folder/run.log" >&2
  exit 1
fi

# Bit 0 leaves at 2.0275 ns. The window starts once the line has settled and ends before the words do.
for case in base top leak balanced; do
  if [ ! -s "$folder/tx_charge_$case.raw" ]; then
    echo "tx_charge: no raw file of the $case run in $folder" >&2
    exit 1
  fi
  echo "$case:"
  "$measure" --raw "$folder/tx_charge_$case.raw" --bits bench/stimulus/tx_charge.bits --ui 83.3333p \
    --launch 2.0275n --energy-from 3n --energy-to 17.5n --data-charge driver=vdd_driver --data-charge rest=vdd_data \
    --supply vdd_driver:0.7 --supply vdd_data:0.7
done | tee -a "$out.txt"
