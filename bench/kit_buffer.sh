#!/usr/bin/env bash
# Kit buffer BUFx2_ASAP7_75t_L, converted from the kit's CDL for OSDI BSIM-CMG
set -euo pipefail
if [ $# -ne 1 ]; then
  echo "usage: bench/kit_buffer.sh OUTPUT_FILE" >&2
  exit 2
fi
output=$1
netlist=${PDK_ROOT:?PDK_ROOT is not set}/asap7/netlist/asap7sc7p5t_28_L.cdl
if [ ! -r "$netlist" ]; then
  echo "kit_buffer: cannot read $netlist" >&2
  exit 1
fi

# OSDI devices bind only to instances named N, and the models take nfin, not w.
awk '/^\.SUBCKT BUFx2_ASAP7_75t_L /{keep=1}
     keep { if ($1 ~ /^M/) { sub(/^M/, "N"); gsub(/ w=[^ ]+/, "") } print }
     keep && /^\.ENDS/ { keep=0 }' "$netlist" > "$output"
if ! grep -q '^\.ENDS' "$output"; then
  echo "kit_buffer: BUFx2_ASAP7_75t_L not found in $netlist" >&2
  rm -f "$output"
  exit 1
fi
