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

# Blocks characterised at this corner, then both dies trained on the model. The lane
# takes wire 0's codes, which stands for this slice, and the model's worst aggressor phase.
bench/characterise.sh "$SIGNOFF_DIR/model_params.txt"
cd "$SIGNOFF_DIR"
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

# Code bits as DC ties, most significant first. Trims are sign-magnitude.
bits() {
  local value=$1 width=$2 out="" k
  for ((k = width - 1; k >= 0; k--)); do
    if (( (value >> k) & 1 )); then out+=" high"; else out+=" 0"; fi
  done
  echo "$out"
}
trim_bits() {
  local value=$1
  if (( value < 0 )); then echo " high$(bits $((-value)) 6)"; else echo " 0$(bits "$value" 6)"; fi
}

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
# operating point, every level printed
op_control='.control
set num_threads=1
op
print all
.endc
.end'

cat > start.sp <<EOF
* operating point of the transmitter, the bias and the clock lane
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/analog/tx_driver.sp
.include $root/analog/tx_slice.sp
.include $root/analog/rx_clock_lane.sp
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vreset reset 0 {vdd}
xtx clock_in reset 0 0 0 0 0 0 0 0 high high high high tx_data tx_clock clock_1p5 vdd vdd 0 tx_slice
rclock_in clock_in 0 50
rdata tx_data 0 {50*rscale}
rclock tx_clock 0 {50*rscale}
xbias bias_cg bias_tail vdd 0 rx_bias
xclock rx_clock bias_cg reset forwarded forwarded_b word_clock vdd 0 rx_clock_lane
rclock_far rx_clock 0 {50*rscale}
$op_control
EOF

# CPU time of each ngspice run, user and system, from the shell
TIMEFORMAT='%U %S'
cpu_of() {
  local log=$1; shift
  { time "$@" > "$log" 2>&1; } 2>> cpu.txt
}
: > cpu.txt

# Gmin stepping fails on the flying capacitors' internal nodes and source stepping then
# converges, so only other failures count.
operating_point() {
  if ! cpu_of "$1.log" ngspice -b "$1.sp" ||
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
bias_cg=$(level bias_cg)
bias_tail=$(level bias_tail)
forwarded=$(level forwarded)

cat > start_data.sp <<EOF
* operating point of the data lane's front end and clock path
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* the front end and clock path of rx_data_lane, with its instance and net names
.subckt rx_data_start pad bias_cg bias_tail clock boost3 boost2 boost1 boost0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0 vdd vss
xpad pad pad_core vdd vss pad_esd
xtermination pad_core bias_cg termination termination_ref vdd vss rx_termination
xctle termination termination_ref bias_tail boost3 boost2 boost1 boost0 ctle_p ctle_n vdd vss rx_ctle
xbuffer clock line_in vdd vss rx_clock_buffer
xline line_in tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd vss rx_delay_coarse
xphase_even tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ clock_even clock_even_b vdd vss rx_interpolator
xphase_odd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ clock_odd clock_odd_b vdd vss rx_interpolator
.ends

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vbias_cg bias_cg 0 $bias_cg
vbias_tail bias_tail 0 $bias_tail
vforwarded forwarded 0 $forwarded
xdata rx_data bias_cg bias_tail forwarded
+$(bits "$boost" 4)
+$(bits "$delay_even" 7)
+$(bits "$delay_odd" 7)
+ vdd 0 rx_data_start
rdata_far rx_data 0 {50*rscale}

* 1 Gohm on every node, a nanoamp at most, lets gmin stepping finish at ff
.option rshunt=1e9
$op_control
EOF
operating_point start_data

start_ic=$(awk '$2 == "=" && $1 !~ /#/ && ($1 ~ /^x(tx|bias|clock|data)\./ || $1 ~ /^(bias_cg|bias_tail|forwarded|forwarded_b)$/) {
    printf "%s v(xslice.%s)=%s\n", (count ? "+" : ".nodeset"), $1, $3; count++; if ($1 ~ /^xdata\./) data++ }
  END { if (count < 20 || data < 20) exit 1 }' start.log start_data.log) || { echo "lane: operating point incomplete" >&2; exit 1; }

cat > lane.sp <<EOF
* Scrim lane, corner $corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/analog/tx_driver.sp
.include $root/analog/tx_slice.sp
.include $root/analog/rx_data_lane.sp
.include $root/analog/rx_clock_lane.sp
.include $root/analog/scrim_slice.sp
.include $root/channel/netlists/channel_long_coupled.sp
.include $root/channel/netlists/channel_long.sp
.include kit_buffer.sp
.include words.inc
.include aggressor.inc

* supplies, one each for energy
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vclock vdd_clock 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}

* operating point guess
$start_ic

* bench clock through 50 ohm, transmitter reset released between its rising edges
vclock_in clock_source 0 pulse(0 {vdd} 100p 15p 15p $clock_high $clock_period)
rclock_in clock_source clock_in 50
vreset_tx reset_tx 0 pwl(0 {vdd} $reset_from {vdd} $reset_to 0)

* The receiver's reset is released once the forwarded clock runs, because a divider
* whose clock sits at mid-rail is a ring oscillator, on which the run stalls. The clock
* reaches the receiver near 0.45 ns and runs at every output within about 1 ns of that.
vreset_rx reset_rx 0 pwl(0 {vdd} 2n {vdd} 2.015n 0)

* words through kit buffers
xword7 word7 vdd_bench 0 d7 BUFx2_ASAP7_75t_L
xword6 word6 vdd_bench 0 d6 BUFx2_ASAP7_75t_L
xword5 word5 vdd_bench 0 d5 BUFx2_ASAP7_75t_L
xword4 word4 vdd_bench 0 d4 BUFx2_ASAP7_75t_L
xword3 word3 vdd_bench 0 d3 BUFx2_ASAP7_75t_L
xword2 word2 vdd_bench 0 d2 BUFx2_ASAP7_75t_L
xword1 word1 vdd_bench 0 d1 BUFx2_ASAP7_75t_L
xword0 word0 vdd_bench 0 d0 BUFx2_ASAP7_75t_L

* slice
xslice clock_in reset_tx reset_rx d7 d6 d5 d4 d3 d2 d1 d0
+ high high high high
+ tx_data tx_clock rx_data rx_clock
+$(bits "$boost" 4)
+$(trim_bits "$trim_even")
+$(trim_bits "$trim_odd")
+$(bits "$delay_even" 7)
+$(bits "$delay_odd" 7)
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0 wire_clock word_clock clock_1p5
+ vdd_tx vdd_rx vdd_clock 0 scrim_slice

* channels
xdata_channel tx_data rx_data aggressor_near aggressor_far channel_long_coupled
xclock_channel tx_clock rx_clock channel_long

* aggressor, 240 mVpp on the line, with pads and 50 ohm at both ends
raggressor aggressor aggressor_near 50
caggressor_near aggressor_near 0 {150f*cscale}
caggressor_far aggressor_far 0 {150f*cscale}
raggressor_far aggressor_far 0 {50*rscale}

* logic inputs behind the outputs
xload_even3 even3 vdd_bench 0 load_even3 BUFx2_ASAP7_75t_L
xload_even2 even2 vdd_bench 0 load_even2 BUFx2_ASAP7_75t_L
xload_even1 even1 vdd_bench 0 load_even1 BUFx2_ASAP7_75t_L
xload_even0 even0 vdd_bench 0 load_even0 BUFx2_ASAP7_75t_L
xload_odd3 odd3 vdd_bench 0 load_odd3 BUFx2_ASAP7_75t_L
xload_odd2 odd2 vdd_bench 0 load_odd2 BUFx2_ASAP7_75t_L
xload_odd1 odd1 vdd_bench 0 load_odd1 BUFx2_ASAP7_75t_L
xload_odd0 odd0 vdd_bench 0 load_odd0 BUFx2_ASAP7_75t_L
xload_wire wire_clock vdd_bench 0 load_wire BUFx2_ASAP7_75t_L
xload_word word_clock vdd_bench 0 load_word BUFx2_ASAP7_75t_L
xload_tx clock_1p5 vdd_bench 0 load_tx BUFx2_ASAP7_75t_L

* 1 Gohm on every node (a nanoamp at most) lets source stepping finish the operating point
* at tt and ff, where gmin and source stepping alone fail on the flying capacitors.
.options klu method=gear rshunt=1e9
.control
set num_threads=1
save time v(even3) v(even2) v(even1) v(even0) v(odd3) v(odd2) v(odd1) v(odd0) v(wire_clock)
+ v(xslice.xdata.ctle_p) v(xslice.xdata.ctle_n) v(xslice.xdata.clock_even) v(xslice.xdata.clock_odd_b)
+ v(tx_data) v(rx_data) v(rx_clock) v(clock_in) v(clock_1p5) v(word_clock)
+ i(vtx) i(vrx) i(vclock)
tran 1p $tstop 0 $step
write lane.raw
.endc
.end
EOF

if ! cpu_of lane.log ngspice -b lane.sp; then
  echo "lane: ngspice failed, see $SIGNOFF_DIR/lane.log" >&2
  exit 1
fi
# Gmin stepping in the operating point warns of singular matrices on the flying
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
