#!/usr/bin/env bash
# Whole slice on transistors at 16 Gb/s, on blocks characterised and codes trained at that rate
set -euo pipefail
export SCRIM_RATE_GBPS=16
exec bench/lane.sh
