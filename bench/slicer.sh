#!/usr/bin/env bash
# Receive chain offset over fixed mismatch seeds, before and after the trim search
set -euo pipefail
decks=$(pwd)/bench
cd "$SIGNOFF_DIR"

seeds=${SLICER_SEEDS:-20}

# The decks include this file and the sample's from the run folder.
cat > slicer_netlist.spice <<EOF
* header and cells of this run, written by bench/slicer.sh
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
EOF

# CPU time of each ngspice run, user and system, from the shell
TIMEFORMAT='%U %S'
: > cpu.txt

run_deck() {
  local deck=$1 name=$2 status=0
  { time ngspice -b "$decks/$deck.sp" > "$name.log" 2> "$name.err"; } 2>> cpu.txt || status=$?
  if [ $status -ne 0 ]; then
    echo "slicer: ngspice failed on $name (exit $status), see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
  if grep -Eiq '^\s*(error|fatal)|failed|aborted|too small|no such vector|not found' "$name.log" "$name.err"; then
    echo "slicer: $name did not run cleanly, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
}

# result: the number after 'name =' in a log, which must be there exactly once
result() {
  local value
  value=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; n++ } END { if (n != 1) exit 1 }' "$1.log") || {
    echo "slicer: no single $2 in $SIGNOFF_DIR/$1.log" >&2
    exit 1
  }
  if ! [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
    echo "slicer: $2 in $SIGNOFF_DIR/$1.log is not a number: $value" >&2
    exit 1
  fi
  echo "$value"
}

# pinned: a bisection that never left one end of its span has no figure
pinned() {
  local flag
  flag=$(result "$1" "$2_pinned")
  if awk -v f="$flag" 'BEGIN { exit !(f != 0) }'; then
    echo "slicer: $2 of $1 lies beyond the search span, see $SIGNOFF_DIR/$1.log" >&2
    exit 1
  fi
}

# device list
run_deck slicer_devices devices
# Only the chain's own devices get mismatch, not the bench's clock inverters.
awk '$2 == ":" && $3 ~ /^n\.x(bias|pad|term|ctle|even|odd)\./ {
       fins = 1
       for (i = 4; i <= NF; i++) if ($i ~ /^nfin=/) fins = substr($i, 6) + 0
       if (fins < 1) { print "bad fin count on " $3 > "/dev/stderr"; exit 1 }
       print $3, fins }' devices.log | LC_ALL=C sort > devices.txt
device_count=$(wc -l < devices.txt)
if [ "$device_count" -lt 50 ]; then
  echo "slicer: only $device_count chain devices found in $SIGNOFF_DIR/devices.log" >&2
  exit 1
fi

# trim step on the chain without mismatch, full scale each way
run_deck slicer_step nominal
pinned nominal top_mv
pinned nominal bottom_mv
trim_lsb_mv=$(result nominal lsb_mv)

# mismatch: delvtrand on every chain device from a seeded Gaussian
# Park-Miller generator (48271 mod 2^31 - 1), exact in awk's doubles, and Box-Muller.
# sigma = 1 mV um / sqrt(L W_eff nfin) with L = 20 nm and W_eff = 70 nm a fin.
draw() {
  echo "* mismatch sample of seed $1, written by bench/slicer.sh"
  echo ".control"
  awk -v seed="$1" 'BEGIN { m = 2147483647; state = (seed * 7919 + 104729) % m; pi = atan2(0, -1)
                            for (i = 0; i < 8; i++) state = (48271 * state) % m }
       { state = (48271 * state) % m; u1 = state / m
         state = (48271 * state) % m; u2 = state / m
         gauss = sqrt(-2 * log(u1)) * cos(2 * pi * u2)
         sigma = 1e-3 / sqrt(0.02 * 0.07 * $2)
         printf "alter @%s[delvtrand] = %.6e\n", $1, gauss * sigma }' devices.txt
  echo ".endc"
}

raw_worst=0
trimmed_worst=0
samples=0
printf "%-5s %10s %6s %12s\n" seed raw_mv code residual_mv > seeds.txt
for ((seed = 1; seed <= seeds; seed++)); do
  draw "$seed" > "seed$seed.spice"
  cp "seed$seed.spice" slicer_sample.spice
  run_deck slicer "seed$seed"
  pinned "seed$seed" raw_mv
  pinned "seed$seed" residual_mv
  raw=$(result "seed$seed" raw_mv)
  code=$(result "seed$seed" trim_code)
  residual=$(result "seed$seed" residual_mv)
  printf "%-5s %10.3f %6.0f %12.3f\n" "$seed" "$raw" "$code" "$residual" >> seeds.txt
  raw_worst=$(awk -v a="$raw_worst" -v b="$raw" 'BEGIN { b = b < 0 ? -b : b; print (b > a ? b : a) }')
  trimmed_worst=$(awk -v a="$trimmed_worst" -v b="$residual" 'BEGIN { b = b < 0 ? -b : b; print (b > a ? b : a) }')
  samples=$((samples + 1))
done

echo "offset_raw_mv = $raw_worst"
echo "offset_trimmed_mv = $trimmed_worst"
echo "samples = $samples"
echo "trim_lsb_mv = $trim_lsb_mv"
