#!/usr/bin/env bash
# Receive chain offset over fixed mismatch seeds, before and after the trim search
set -euo pipefail
trim_code_control=$(pwd)/bench/set_trim_code.ctl
[ -r "$trim_code_control" ] || { echo "slicer: $trim_code_control is missing" >&2; exit 1; }
cd "$SIGNOFF_DIR"

seeds=${SLICER_SEEDS:-20}
majority=3
raw_steps=8
residual_steps=7
period=166.667e-12
read_time=165e-12

# circuit: bias, pad, termination, CTLE at boost 9, even and odd slicers
# The source carries the long channel's DC resistance, the environment the replica leg is built for.
cat > chain.spice <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.subckt bench_clock_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends

vdd vdd 0 {vdd}
xbias bias_cg bias_tail vdd 0 rx_bias
vsource source 0 0
rsource source line {50 + 3.2}
xpad line pad vdd 0 pad_esd
xterm pad bias_cg term ref vdd 0 rx_termination
xctle term ref bias_tail vdd 0 0 vdd out_p out_n vdd 0 rx_ctle

* 6 GHz slicer clocks through 50 ohm and two inverters
* The clock starts high, so that the even slicer's first decision follows a whole
* precharge and one decision of the odd slicer, as in steady operation.
vclock clock_source 0 pulse({vdd} 0 5p 15p 15p 68.33p $period)
rclock clock_source clock_in 50
xclock_b clock_in clock_b vdd 0 bench_clock_inv
xclock clock_b clock vdd 0 bench_clock_inv

* even slicer under test, odd slicer as the CTLE's other load
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xeven out_p out_n clock trim6 trim5 trim4 trim3 trim2 trim1 trim0 even_p even_n vdd 0 rx_slicer
xodd out_p out_n clock_b 0 0 0 0 0 0 0 odd_p odd_n vdd 0 rx_slicer
EOF

# device list
cat > devices.sp <<EOF
* device list of the chain
.include chain.spice
.control
op
listing expand
.endc
.end
EOF
if ! ngspice -b devices.sp > devices.log 2> devices.err; then
  echo "slicer: device listing failed, see $SIGNOFF_DIR/devices.log" >&2
  exit 1
fi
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

# control steps, written as ngspice functions of the trim code and source level
# transient: decisions 1..count from the operating point, summed into the vector votes
transient() {
  local count=$1 reads="" sum="0" stop
  for ((k = 1; k <= count; k++)); do
    local at
    at=$(awk -v t="$read_time" -v p="$period" -v k="$k" 'BEGIN { printf "%.4e", t + (k - 1) * p }')
    reads+="  meas tran high$k find v(even_p) at=$at
  meas tran low$k find v(even_n) at=$at
"
    sum+=" + (high$k gt low$k)"
  done
  stop=$(awk -v t="$read_time" -v p="$period" -v k="$count" 'BEGIN { printf "%.4e", t + (k - 1) * p + 2e-12 }')
  cat <<EOF
  tran 1p $stop
$reads  let votes = $sum
  set votes_text = "\$&votes"
  setplot const
  destroy all
  let votes = \$votes_text
EOF
}

# decide: one decision, or the majority of three, which needs the third only when the
# first two differ
# The bisections take one decision a step, as the transient is free of noise, and the
# trim search takes the majority of three, as the logic takes the majority of 31.
decide() {
  if [ "$1" -eq 1 ]; then
    transient 1
    echo "  let decision = votes"
  else
    transient 2
    cat <<EOF
  if votes eq 1
$(transient 3)
  end
  let decision = votes ge 2
EOF
  fi
}

# set_code: sign-magnitude trim from the vector code
set_code() {
  cat "$trim_code_control"
}

# threshold: bisection on the source level over +-span, a fixed count of steps,
# then the threshold referred to the pad against the quiet line
threshold() {
  local span=$1 steps=$2 name=$3
  cat <<EOF
  let low_level = -$span
  let high_level = $span
  let step = 0
  while step lt $steps
    let level = (low_level + high_level)/2
    alter vsource dc = level
$(decide 1)
    if decision gt 0
      let high_level = level
    else
      let low_level = level
    end
    let step = step + 1
  end
  let ${name}_pinned = (low_level eq -$span) + (high_level eq $span)
  print ${name}_pinned
  let level = (low_level + high_level)/2
  alter vsource dc = level
  op
  let pad_now = v(pad)
  set pad_text = "\$&pad_now"
  setplot const
  destroy all
  let pad_level = \$pad_text
  alter vsource dc = 0
  op
  let pad_now = v(pad)
  set pad_text = "\$&pad_now"
  setplot const
  destroy all
  let $name = 1000*(pad_level - \$pad_text)
EOF
}

# trim search as the logic runs it: sign first, then six magnitude bits, input at 0
search() {
  cat <<EOF
  alter vsource dc = 0
  let code = 0
$(set_code)
$(decide $majority)
  let polarity = 2*decision - 1
  let magnitude = 0
  let weight = 32
  while weight ge 1
    let code = polarity*(magnitude + weight)
$(set_code)
$(decide $majority)
    if decision eq (polarity gt 0)
      let magnitude = magnitude + weight
    end
    let weight = weight/2
  end
  let code = polarity*magnitude
$(set_code)
EOF
}

run_deck() {
  local name=$1 alters=$2 body=$3
  cat > "$name.sp" <<EOF
* $name
.include chain.spice
.control
set num_threads=1
let vdd_level = $SIGNOFF_VDD
$alters
$body
.endc
.end
EOF
  if ! ngspice -b "$name.sp" > "$name.log" 2> "$name.err"; then
    echo "slicer: ngspice failed on $name, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
  if grep -Eiq '^\s*(error|fatal)|failed|aborted|too small|no such vector|not found' "$name.log" "$name.err"; then
    echo "slicer: $name did not run cleanly, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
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

# trim step on the chain without mismatch, full scale each way
# The span is +-0.5 V with one more step, because with the lowest resistors at ss the front
# end loses 4 dB and full scale at the pad lies beyond +-0.3 V.
run_deck nominal "" "$(cat <<EOF
  let code = 63
$(set_code)
$(threshold 0.5 $((raw_steps + 1)) top_mv)
  let code = -63
$(set_code)
$(threshold 0.5 $((raw_steps + 1)) bottom_mv)
  let lsb_mv = (top_mv - bottom_mv)/126
  print top_mv bottom_mv lsb_mv
EOF
)"
pinned nominal top_mv
pinned nominal bottom_mv
trim_lsb_mv=$(result nominal lsb_mv)

# mismatch: delvtrand on every chain device from a seeded Gaussian
# Park-Miller generator (48271 mod 2^31 - 1), exact in awk's doubles, and Box-Muller.
# sigma = 1 mV um / sqrt(L W_eff nfin) with L = 20 nm and W_eff = 70 nm a fin.
draw() {
  awk -v seed="$1" 'BEGIN { m = 2147483647; state = (seed * 7919 + 104729) % m; pi = atan2(0, -1)
                            for (i = 0; i < 8; i++) state = (48271 * state) % m }
       { state = (48271 * state) % m; u1 = state / m
         state = (48271 * state) % m; u2 = state / m
         gauss = sqrt(-2 * log(u1)) * cos(2 * pi * u2)
         sigma = 1e-3 / sqrt(0.02 * 0.07 * $2)
         printf "alter @%s[delvtrand] = %.6e\n", $1, gauss * sigma }' devices.txt
}

raw_worst=0
trimmed_worst=0
samples=0
printf "%-5s %10s %6s %12s\n" seed raw_mv code residual_mv > seeds.txt
for ((seed = 1; seed <= seeds; seed++)); do
  run_deck "seed$seed" "$(draw "$seed")" "$(cat <<EOF
$(threshold 0.2 $raw_steps raw_mv)
$(search)
$(threshold 0.032 $residual_steps residual_mv)
  print raw_mv code residual_mv
EOF
)"
  pinned "seed$seed" raw_mv
  pinned "seed$seed" residual_mv
  raw=$(result "seed$seed" raw_mv)
  code=$(result "seed$seed" code)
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
