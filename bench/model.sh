#!/usr/bin/env bash
# Link model at one corner: the blocks characterised on transistors, then training and the BER estimate
set -euo pipefail
root=$(pwd)
model=$root/build/cmake/model/scrim_model
if [ ! -x "$model" ]; then
  echo "model: $model is missing, build the C++ tools first" >&2
  exit 1
fi

bench/characterise.sh "$SIGNOFF_DIR/model_params.txt"
cd "$SIGNOFF_DIR"

# Seed 1 draws the other fifteen wires' skews and offsets and the noise and jitter.
"$model" bench --params model_params.txt --seed 1 --codes-out trained_codes.txt \
  --trace training_trace.txt --bathtub bathtub.txt > model.txt
cat model.txt
