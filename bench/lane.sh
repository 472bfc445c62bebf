#!/usr/bin/env bash
# Whole slice on transistors at 12 Gb/s (or SCRIM_RATE_GBPS), long coupled channel with aggressor, on the codes trained on the model
set -euo pipefail
root=$(pwd)
tools=$root/build/cmake/measure
model=$root/build/cmake/model/scrim_model
for tool in "$tools/scrim_stimulus" "$tools/scrim_lane_measure" "$model"; do
  if [ ! -x "$tool" ]; then
    echo "lane: $tool is missing, build the C++ tools first" >&2
    exit 1
  fi
done
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
rate=${SCRIM_RATE_GBPS:-12}
[[ $rate =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v r="$rate" 'BEGIN { exit !(r >= 4 && r <= 24) }' ||
  { echo "lane: SCRIM_RATE_GBPS must be a rate in Gb/s from 4 to 24, not $rate" >&2; exit 1; }

# Progress lines go to the bench's own stderr, also while a run's output goes to its log.
exec 3>&2
progress() { echo "lane: $*" >&3; }

# Blocks characterised at this corner, then both dies trained on the model. The lane
# takes wire 0's codes, which stands for this slice, and the model's worst aggressor phase.
progress "characterising the blocks at $corner, $rate Gb/s"
bench/characterise.sh "$SIGNOFF_DIR/model_params.txt"
cd "$SIGNOFF_DIR"
progress "training both dies on the model"
"$model" bench --params model_params.txt --seed 1 --codes-out trained_codes.txt > model.txt
cat model.txt
read -r boost delay_even delay_odd trim_even trim_odd extra < trained_codes.txt || true
if [ -z "${trim_odd:-}" ] || [ -n "${extra:-}" ]; then
  echo "lane: no trained codes in $SIGNOFF_DIR/trained_codes.txt" >&2
  exit 1
fi
aggressor_phase=$(awk '$1 == "aggressor_phase_ps" && $2 == "=" { print $3 * 1e-12 }' model.txt)
if [ -z "$aggressor_phase" ]; then
  echo "lane: the model gave no aggressor phase, see $SIGNOFF_DIR/model.txt" >&2
  exit 1
fi

# Timing, from the bench clock's first rising crossing at 107.5 ps
# The serializer captures a word on the rising edge of clock_1p5, which at the typical
# corner follows a bench clock rising edge by 66 ps. The first after reset is six bench
# periods after the first crossing (1.1075 ns + 66 ps at 12 Gb/s), and each word changes
# half a word period (less 22.5 ps for the kit buffer's delay and half its edge) ahead of
# its capture edge, so setup and hold are both near half a word period (330 ps at
# 12 Gb/s, 250 ps at 16 Gb/s) and cover the corners' spread of the clock path.
timing() { awk -v r="$rate" "BEGIN { unit = 1e-9 / r; period = 2 * unit; word = 8 * unit; printf \"$1\", $2 }"; }
word_period=$(timing %.6ge-12 'word * 1e12')
unit=$(timing %.6ge-12 'unit * 1e12')
start=$(timing %.4fe-9 '(107.5e-12 + 6 * period + 66e-12 - word / 2 - 22.5e-12) * 1e9')
clock_high=$(timing %.5gp '(unit - 15e-12) * 1e12')
clock_period=$(timing %.6gp 'period * 1e12')
reset_from=$(timing %.4fn '(100e-12 + 5.5 * period) * 1e9')
reset_to=$(timing %.4fn '(115e-12 + 5.5 * period) * 1e9')
word_rate=$(timing %.6gg 'r / 8')

# Run length and time step
# LANE_STOP (seconds) and LANE_STEP serve the step check (make stepcheck), which runs a window of the
# same deck at a finer step and skips the comparison.
words=${LANE_WORDS:-38}
step=${LANE_STEP:-2p}
data_end=$(awk -v s=$start -v w=$words -v t=$word_period 'BEGIN { printf "%.6g", s + w * t }')
tstop=${LANE_STOP:-$(awk -v e="$data_end" 'BEGIN { printf "%.6g", e + 1.5e-9 }')}
energy_from=$(awk -v s=$start -v t=$word_period 'BEGIN { printf "%.6g", s + 12 * t }')
energy_to=$(awk -v s=$start -v t=$word_period -v w=$words 'BEGIN { printf "%.6g", s + (w - 2) * t }')

# Data bit 0 (d0 of the first word) leaves on the bench clock edge three periods after
# the first capture (1.6075 ns at 12 Gb/s). The aggressor starts at the model's worst
# phase after a launch edge, five UI earlier so that it runs before the first word. Its
# PRBS31 seed is fixed and is not the all-ones state, whose first bits hold only a few
# transitions.
aggressor_seed=0x2b5c93e1
launch=$(timing %.4fe-9 '(107.5e-12 + 9 * period) * 1e9')
aggressor_start=$(awk -v l=$launch -v u=$unit -v p="$aggressor_phase" 'BEGIN { printf "%.6g", l - 5 * u + p }')
aggressor_count=$(awk -v s=$aggressor_start -v e="$tstop" -v u=$unit 'BEGIN { printf "%d", (e - s) / u + 1 }')

# stimulus
"$tools/scrim_stimulus" parallel --pattern prbs7 --seed 0x7f --words $words --rate $word_rate \
  --rail '{vdd}' --edge 15p --start $start --name word --include words.inc --bits-file sent.bits > stimulus.log
"$tools/scrim_stimulus" serial --pattern prbs31 --seed $aggressor_seed --count "$aggressor_count" \
  --rate ${rate}g --amplitude 0.24 --edge 15p --start $aggressor_start --name aggressor \
  --include aggressor.inc >> stimulus.log

"$root/bench/kit_buffer.sh" kit_buffer.sp

# Lane settings for the three decks: corner, netlist, timing, run length and step
# (bench/lane.sp, bench/lane_start.sp and bench/lane_start_data.sp)
cat > lane_setup.inc <<SETUP
* lane settings for corner $corner at $rate Gb/s, written by bench/lane.sh
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param clock_high=$clock_high clock_period=$clock_period reset_from=$reset_from reset_to=$reset_to
.param tstop=$tstop step=$step
SETUP

# Code bits as DC ties. Trims are sign-magnitude.
tie() {
  local name=$1 value=$2 width=$3 k
  for ((k = width - 1; k >= 0; k--)); do
    if (( (value >> k) & 1 )); then echo "v$name$k $name$k 0 {vdd}"; else echo "v$name$k $name$k 0 0"; fi
  done
}
trim_tie() {
  local name=$1 value=$2
  if (( value < 0 )); then echo "v${name}6 ${name}6 0 {vdd}"; else echo "v${name}6 ${name}6 0 0"; fi
  tie "$name" "${value#-}" 6
}
{
  echo "* codes trained on the model: boost $boost, delay $delay_even and $delay_odd, trim $trim_even and $trim_odd, written by bench/lane.sh"
  tie boost "$boost" 4
  tie delay_even "$delay_even" 7
  tie delay_odd "$delay_odd" 7
  trim_tie trim_even "$trim_even"
  trim_tie trim_odd "$trim_odd"
} > lane_codes.inc

# CPU time of each ngspice run, user and system, from the shell
TIMEFORMAT='%U %S'
cpu_of() {
  local log=$1; shift
  { time "$@" > "$log" 2>&1; } 2>> cpu.txt
}
: > cpu.txt

# Initial condition
# The whole slice has no operating point from scratch, and a data lane started from zero
# took 5 ns at ss before its clock path ran. So the levels of two operating points, with
# each line end held by 50 ohm and both resets asserted, are given as node sets for the
# slice's own operating point: the transmitter, the bias and the clock lane, and then the
# data lane's front end and clock path on the bias and clock levels of the first. Together
# in one deck they failed at ff, where gmin and source stepping stall on the flying
# capacitors. Initial conditions with uic are no substitute: they cannot set the models'
# internal nodes, so the bias core started off its operating point and took 5 ns to
# recover, and the restored clock's duty cycle drifted with it.
# Gmin stepping can fail before source stepping converges, so only other failures count.
operating_point() {
  progress "operating point $1"
  if ! cpu_of "$1.log" ngspice -b "$root/bench/lane_$1.sp" ||
     grep -Ei "failed|error" "$1.log" | grep -Eivq "gmin stepping failed"; then
    echo "lane: operating point $1 failed, see $SIGNOFF_DIR/$1.log" >&2
    exit 1
  fi
}
operating_point start
level() {
  awk -v node="$1" '$1 == node && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }' start.log ||
    { echo "lane: no level of $1 in $SIGNOFF_DIR/start.log" >&2; exit 1; }
}
{
  echo "* levels of the first operating point, written by bench/lane.sh"
  echo ".param bias_cg_level=$(level bias_cg) bias_tail_level=$(level bias_tail) forwarded_level=$(level forwarded)"
} > lane_levels.inc
operating_point start_data

{
  echo "* levels of both operating points as node sets, written by bench/lane.sh"
  awk '$2 == "=" && $1 !~ /#/ && ($1 ~ /^x(tx|bias|clock|data)\./ || $1 ~ /^(bias_cg|bias_tail|forwarded|forwarded_b)$/) {
      printf "%s v(xslice.%s)=%s\n", (count ? "+" : ".nodeset"), $1, $3; count++; if ($1 ~ /^xdata\./) data++ }
    END { if (count < 20 || data < 20) exit 1 }' start.log start_data.log
} > lane_nodesets.inc || { echo "lane: operating point incomplete" >&2; exit 1; }

# The transient's progress lines go to stderr as it runs, and the whole output to lane.log.
progress "operating point and transient to $tstop s, output in $SIGNOFF_DIR/lane.log"
if ! { time stdbuf -oL ngspice -b "$root/bench/lane.sp" 2>&1 | tee lane.log |
         { grep --line-buffered '^lane: transient' >&3 || true; }; } 2>> cpu.txt; then
  echo "lane: ngspice failed, see $SIGNOFF_DIR/lane.log" >&2
  exit 1
fi
# Source stepping in the operating point warns of singular matrices on the flying
# capacitors before it converges, so those warnings do not count. A solve that really
# fails ends in one of these.
if grep -Eiq "error|aborted|too small|not converge" lane.log; then
  grep -Ei "error|aborted|too small|not converge" lane.log | head -5 >&2
  exit 1
fi
if [ ! -s lane.raw ]; then
  echo "lane: no raw file, see $SIGNOFF_DIR/lane.log" >&2
  exit 1
fi

if [ -n "${LANE_STOP:-}" ]; then
  echo "lane: window to $tstop at a $step largest step, not compared" >&2
  exit 0
fi

# The odd slicer decides one UI after the even one, and its demultiplexer retimes the
# decision before, so in each word slot the odd bit was sent first.
"$tools/scrim_lane_measure" --raw lane.raw --bits sent.bits --ui $unit --vdd "$vdd" --settle 24 \
  --sample wire_clock:odd0,even0,odd1,even1,odd2,even2,odd3,even3 \
  --slicer-p xslice.xdata.ctle_p --slicer-n xslice.xdata.ctle_n --eye-trace eye.txt \
  --phase-of even=xslice.xdata.clock_even --phase-of odd=xslice.xdata.clock_odd_b \
  --supply "vtx:$vdd" --supply "vrx:$vdd" --supply "vclock:$vdd:1/16" \
  --energy-from "$energy_from" --energy-to "$energy_to" --data-charge tx=vtx --launch "$launch" | tee measure.txt

# Model against transistors: wire 0 alone on the same bits and aggressor, noise and jitter off
height=$(awk '$1 == "eye_height_mv" { print $3 }' measure.txt)
width=$(awk '$1 == "eye_width_ui" { print $3 }' measure.txt)
aggressor_shift=$(awk -v a="$aggressor_start" -v l=$launch 'BEGIN { printf "%.6g", a - l }')
"$model" compare --params model_params.txt --codes trained_codes.txt --bits sent.bits --settle 24 \
  --aggressor-seed $aggressor_seed --aggressor-count "$aggressor_count" --aggressor-shift "$aggressor_shift" \
  --transistor-height-mv "$height" --transistor-width-ui "$width" --eye-trace model_eye.txt | tee compare.txt

# CPU cost of the operating point and the transient, a compared bit
bits=$(awk '$1 == "bits" { print $3 }' measure.txt)
awk -v bits="$bits" 'NF == 2 { cpu += $1 + $2; runs++ }
  END {
    if (runs != 3 || bits < 1) { print "lane: no CPU time for all three runs in cpu.txt" > "/dev/stderr"; exit 1 }
    printf "cpu_seconds = %.1f\ncpu_seconds_per_bit = %.3f\n", cpu, cpu / bits
  }' cpu.txt
