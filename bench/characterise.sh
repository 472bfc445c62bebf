#!/usr/bin/env bash
# Block characterisation for the link model, written as one parameter file for this corner
set -euo pipefail
if [ $# -ne 1 ]; then
  echo "usage: bench/characterise.sh OUTPUT_FILE" >&2
  exit 2
fi
root=$(pwd)
decks=$root/bench/characterise
[ -d "$decks" ] && [ -r "$root/bench/set_trim_code.ctl" ] ||
  { echo "characterise: the decks in $decks or bench/set_trim_code.ctl are missing" >&2; exit 1; }
output=$1
case $output in /*) ;; *) output=$root/$output ;; esac
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}" "${SIGNOFF_RSCALE:?}" "${SIGNOFF_CSCALE:?}"
: "${SIGNOFF_TEMP:?}" "${SIGNOFF_WIRE_X:?}"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  if [ ! -r "$file" ]; then
    echo "characterise: cannot read $file" >&2
    exit 1
  fi
done

# Every run starts empty, so no figure comes from an earlier one.
work=$SIGNOFF_DIR/characterise
rm -rf "$work"
mkdir -p "$work"
cd "$work"
"$root/bench/kit_buffer.sh" kit_buffer.sp

# Line rate in Gb/s, 12 unless the bench sets another. The bench clock runs at half of it.
rate=${SCRIM_RATE_GBPS:-12}
[[ $rate =~ ^[0-9]+(\.[0-9]+)?$ ]] && awk -v r="$rate" 'BEGIN { exit !(r >= 4 && r <= 24) }' ||
  { echo "characterise: SCRIM_RATE_GBPS must be a rate in Gb/s from 4 to 24, not $rate" >&2; exit 1; }
picoseconds() { awk -v r="$rate" -v f="$1" "BEGIN { printf \"$2\", f * 1000 / r }"; }
unit=$(picoseconds 1 %.9g)e-12
period=$(picoseconds 2 %.9g)e-12
word_period=$(picoseconds 8 %.9g)e-12
clock_high=$(picoseconds 1 %.9g | awk '{ printf "%.5g", $1 - 15 }')p
clock_period=$(picoseconds 2 %.6g)p
middle=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')

fail() {
  echo "characterise: $*" >&2
  exit 1
}

# step: one line on stderr as each step starts
step() {
  echo "characterise: $1 (corner $corner, wire_x $SIGNOFF_WIRE_X)" >&2
}

# CPU time of each ngspice run, user and system, from the shell
TIMEFORMAT='%U %S'
: > cpu.txt

# ngspice can stop on a failed solve and still exit 0, so the log is read too. Gmin
# stepping warns of singular matrices on the flying capacitors and the storage loops
# before it converges, so those lines do not count. Its notes go to a file of their own,
# because they would break the lines of results.
simulate() {
  local name=$1 status=0 faults
  { time ngspice -b "$decks/$name.sp" > "$name.log" 2> "$name.err"; } 2>> cpu.txt || status=$?
  if [ $status -ne 0 ]; then
    fail "ngspice failed on $name (exit $status), see $work/$name.log and $name.err"
  fi
  faults=$(grep -Ehi "error|abort|too small|not converge|no such vector|failed|\bnan\b" "$name.log" "$name.err" |
           grep -Eiv "gmin stepping failed|singular matrix" | head -3 || true)
  if [ -n "$faults" ]; then
    echo "$faults" >&2
    fail "$name did not run cleanly, see $work/$name.log and $name.err"
  fi
}

# result: the value printed as 'result NAME VALUE' in a log, exactly once and finite
result() {
  local value
  value=$(awk -v key="$2" '$1 == "result" && $2 == key { print $3; n++ } END { if (n != 1) exit 1 }' "$1.log") ||
    fail "no single result $2 in $work/$1.log"
  [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "result $2 in $work/$1.log is not a number: $value"
  echo "$value"
}

# Transmitter
# The bench clock's rising crossings (vdd/2) are at 107.5 ps + k T. Reset is released on
# the falling edge after the crossing at 107.5 ps + T, so the first rising edge of clock_6
# after it, 66 ps later at tt, raises clock_3 and clock_1p5 for the serializer's first
# word capture (near 507 ps at 12 Gb/s). The serializer's comments put bit d0 of a word
# in the clock_6 high phase three clock_6 periods after the edge that raised clock_1p5,
# so word w's d0 is launched by the rising bench edge at 107.5 ps + 5 T + 8 w UI
# (940.8 ps + w 666.7 ps at 12 Gb/s). Its data_even then moves in the clock_6 low phase
# before that edge and data_odd in the high phase before the next falling one, so d0, d2,
# d4 and d6 (the even bits) are launched by rising edges and d1, d3, d5 and d7 (the odd
# bits) by falling edges, half a period later. The isolated one is d0 of the first word
# after the leading zeros, the long run of ones starts with d3 of the word after the
# zeros that follow it (a falling edge), and the checks below find both where this order
# puts them. Each word changes half a word period ahead of its capture, less 22.5 ps for
# the kit buffer's delay and half its edge, as in the lane.
# The zero reference should start as long after reset as at 12 Gb/s, and the pulse
# window must end before the run of ones. So the leading zero words repeat until the
# isolated one leaves at least 1.2 ns after reset (1.25 ns at 12 Gb/s with one word), and
# the zero words after it until the run of ones starts at least 1.55 ns after the
# isolated one. At 16 Gb/s each takes two words.
word_start=$(awk -v t=$period -v w=$word_period 'BEGIN { printf "%.4fe-9", (107.5e-12 + 2 * t + 66e-12 - w / 2 - 22.5e-12) * 1e9 }')
first_launch=$(awk -v t=$period 'BEGIN { printf "%.4fe-12", (107.5e-12 + 5 * t) * 1e12 }')
reset_from=$(awk -v t=$period 'BEGIN { printf "%.6gn", (100e-12 + 1.5 * t) * 1e9 }')
reset_to=$(awk -v t=$period 'BEGIN { printf "%.6gn", (115e-12 + 1.5 * t) * 1e9 }')
lead=$(awk -v f=$first_launch -v w=$word_period -v t=$period 'BEGIN { n = 1; while (f + n * w - (107.5e-12 + 1.5 * t) < 1.2e-9) n++; print n }')
gap=$(awk -v w=$word_period -v u=$unit 'BEGIN { n = 1; while ((n + 1) * w + 3 * u < 1.55e-9) n++; print n }')
pulse_launch=$(awk -v f=$first_launch -v w=$word_period -v n=$lead 'BEGIN { printf "%.10g", f + n * w }')
ones_launch=$(awk -v f=$first_launch -v w=$word_period -v u=$unit -v n=$lead -v g=$gap 'BEGIN { printf "%.10g", f + (n + g + 1) * w + 3 * u }')
pulse_start=-200e-12
pulse_points=1700
reference_start=$(awk -v p=$pulse_launch -v s=$pulse_start -v w=$word_period 'BEGIN { printf "%.10g", p + s - w }')
# At 16 Gb/s the 2 ps largest step left 1.07 mV between two zero words on the driver's
# ripple edges (about 20 mV/ps), against the 0.5 mV of the reference check below, so
# above 12 Gb/s the step is 1 ps.
tx_step=$(awk -v r="$rate" 'BEGIN { print (r > 12 ? "1p" : "2p") }')
tx_stop=$(awk -v o=$ones_launch -v u=$unit 'BEGIN { x = (o + 6 * u + 70e-12) / 10e-12; n = int(x); if (n < x) n++; printf "%.6ge-9", n * 10e-12 * 1e9 }')

# Word changes: the isolated one, the zeros after it, 00011111 and 11100000
word_change() {
  awk -v s=$word_start -v w=$word_period -v n=$1 'BEGIN { printf "%.6g %.6g", s + n * w, s + n * w + 15e-12 }'
}
read -r word_one word_one_edge <<< "$(word_change "$lead")"
read -r word_gap word_gap_edge <<< "$(word_change $((lead + 1)))"
read -r word_run word_run_edge <<< "$(word_change $((lead + gap + 1)))"
read -r word_last word_last_edge <<< "$(word_change $((lead + gap + 2)))"

# Slicer timing: each decision is read 66.7 ps after its sampling edge (150 ps at
# 12 Gb/s), before the next precharge at every rate up to 16 Gb/s. In the sensitivity
# run the input moves 34 ps after each sampling edge, which leaves it 130 ps (about 20
# time constants) to settle at 12 Gb/s and 91 ps at 16 Gb/s, and the latch is read 3.3 ps
# before the middle of the next period.
read_time=$(picoseconds 1 %.9g | awk '{ printf "%.4ge-12", $1 + 200 / 3 }')
decisions=20
input_move=$(picoseconds 1 %.9g | awk '{ printf "%.4ge-12", $1 + 46.6666667 }')
latch_read=$(picoseconds 1 %.9g | awk '{ printf "%.4ge-12", $1 - 3.3333333 }')
sensitivity_stop=$(awk -v n=$decisions -v p=$period 'BEGIN { printf "%.6g", (n + 1) * p }')

# Clock path input: corners of its 15 ps edges, crossing at 0, T, 2T ...
input_corners=$(picoseconds 1 %.9g | awk '{ printf "%.5gp %.5gp %.6gp %.6gp", $1 - 7.5, $1 + 7.5, 2 * $1 - 7.5, 2 * $1 }')
read -r input_fall input_low input_rise input_period <<< "$input_corners"

# The decks take their circuit values from bench.inc and levels.inc, and the values their
# control sections use from bench.ctl and levels.ctl. A .param reaches a control section
# through .csparam with its last bit rounded otherwise than a number written there, and
# at tt with wire_x = 2 that moved the last decision of a threshold search.
cat > bench.inc <<EOF
* sign-off header and cells of this run, and the bench timing at $rate Gb/s (bench/characterise.sh)
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param clock_high=$clock_high clock_period=$clock_period period=$period
.param reset_from=$reset_from reset_to=$reset_to
.param word_one=$word_one word_one_edge=$word_one_edge word_gap=$word_gap word_gap_edge=$word_gap_edge
.param word_run=$word_run word_run_edge=$word_run_edge word_last=$word_last word_last_edge=$word_last_edge
.param input_move=$input_move
.param input_fall=$input_fall input_low=$input_low input_rise=$input_rise input_period=$input_period
EOF
cat > bench.ctl <<EOF
let vdd_level = $vdd
set tx_stop = $tx_stop
set tx_step = $tx_step
set read_time = $read_time
set sensitivity_stop = $sensitivity_stop
EOF
echo "* levels handed from one step to the next (bench/characterise.sh)" > levels.inc
: > levels.ctl

# Transmitter
step "transmitter"
simulate tx
[ -s tx_wave.txt ] || fail "no waveform in $work/tx_wave.txt, see $work/tx.log"

# Pulse, levels and launch times
# The all-zero response repeats every word, so the reference is the word of zeros that
# ends where the pulse window starts, repeated.
awk -v launch=$pulse_launch -v start=$pulse_start -v points=$pulse_points \
    -v reference=$reference_start -v word=$word_period -v unit=$unit -v period=$period \
    -v ones=$ones_launch -v vdd=$vdd '
  NF != 10 { print "characterise: bad line " NR " in tx_wave.txt" > "/dev/stderr"; bad = 1; exit 1 }
  { n++; t[n] = $1; data[n] = $2; clock[n] = $4; supply[n] = -$8 * vdd; clock_supply[n] = -$10 * vdd }
  function index_of(x,   lo, hi, mid) {
    lo = 1; hi = n
    while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[mid] <= x) lo = mid; else hi = mid }
    return lo
  }
  function at(v, x,   k) { k = index_of(x); return v[k] + (x - t[k]) / (t[k + 1] - t[k]) * (v[k + 1] - v[k]) }
  function zero(x,   r) { r = reference + ((x - reference) % word + word) % word; return at(data, r) }
  function mean(v, a, b,   s, m, x) { s = 0; m = 0; for (x = a; x < b; x += 0.25e-12) { s += at(v, x); m++ } return s / m }
  function crossing(v, level, a, b,   x, previous, now) {
    previous = at(v, a) - level
    for (x = a + 0.1e-12; x <= b; x += 0.1e-12) {
      now = at(v, x) - level
      if (previous < 0 && now >= 0) return x - 0.1e-12 * now / (now - previous)
      previous = now
    }
    return -1
  }
  END {
    if (bad) exit 1
    if (t[n] < ones + 6 * unit + 60e-12) { print "characterise: tx run ends early" > "/dev/stderr"; exit 1 }

    # The reference must match a later word of zeros, after the pulse has died away.
    worst = 0
    for (x = reference; x < reference + word; x += 1e-12) {
      d = at(data, x) - at(data, x + 2 * word); if (d < 0) d = -d; if (d > worst) worst = d
    }
    if (worst > 0.5e-3) { printf "characterise: zero response not periodic, %.3g V from one word to the next\n", worst > "/dev/stderr"; exit 1 }

    level_zero = mean(data, reference, reference + word)
    level_one = mean(data, ones + 4 * unit + 60e-12, ones + 6 * unit + 60e-12)
    early_one = mean(data, ones + 2 * unit + 60e-12, ones + 4 * unit + 60e-12)
    if ((early_one - level_one) ^ 2 > (0.5e-3) ^ 2) {
      printf "characterise: run of ones not settled, %.4g V against %.4g V\n", early_one, level_one > "/dev/stderr"; exit 1
    }

    # pulse, with the isolated one where the serializer order puts it
    peak = -1; peak_time = 0
    for (k = 0; k < points; k++) {
      x = launch + start + k * 1e-12
      value[k] = at(data, x) - zero(x)
      if (value[k] > peak) { peak = value[k]; peak_time = start + k * 1e-12 }
    }
    if (peak_time <= 0 || peak_time >= 2 * unit || peak < 0.5 * (level_one - level_zero)) {
      printf "characterise: isolated one not in its slot (peak %.4g V at %.4g s from its edge)\n", peak, peak_time > "/dev/stderr"; exit 1
    }

    # launch times at half the swing: the isolated one (rising edge) and the run (falling edge)
    half = (level_one - level_zero) / 2
    even_time = -1
    for (k = 1; k < points; k++) if (value[k - 1] < half && value[k] >= half) {
      even_time = start + (k - 1 + (half - value[k - 1]) / (value[k] - value[k - 1])) * 1e-12; break
    }
    odd_time = -1; previous = -1
    for (x = ones; x < ones + 2 * unit; x += 0.1e-12) {
      now = at(data, x) - zero(x) - half
      if (previous < 0 && now >= 0 && x > ones) { odd_time = x - 0.1e-12 * now / (now - previous) - ones; break }
      previous = now
    }
    if (even_time <= 0 || odd_time <= 0) { print "characterise: no launch crossing in the tx run" > "/dev/stderr"; exit 1 }

    # forwarded clock: rising crossing of its mean after the pulse launch
    clock_mean = mean(clock, reference, reference + word)
    clock_time = crossing(clock, clock_mean, launch, launch + period) - launch

    # energy per bit at the line rate over the reference word
    data_energy = mean(supply, reference, reference + word) * unit
    clock_energy = mean(clock_supply, reference, reference + word) * unit

    printf "tx_pulse %.10g 1e-12", start > "tx_pulse.txt"
    for (k = 0; k < points; k++) printf " %.6g", value[k] > "tx_pulse.txt"
    printf "\n" > "tx_pulse.txt"
    printf "tx_level_zero %.6g\ntx_level_one %.6g\n", level_zero, level_one > "tx_levels.txt"
    printf "pulse_peak %.6g %.6g\neven_launch %.6g\nodd_launch %.6g\nclock_launch %.6g\n", peak, peak_time, even_time, odd_time, clock_time > "tx_timing.txt"
    printf "energy tx_data %.6g\nenergy tx_clock_driver %.6g\n", data_energy, clock_energy > "tx_energy.txt"
  }' tx_wave.txt || fail "transmitter figures failed, see $work/tx.log"

# Front ends
# The data front end is simulated twice over the boost codes, each copy on its own bias:
# at DC with the pad at 0 V behind the transmitter's back termination and the long
# channel's 3.2 ohm, and in AC from an ideal source at its pad. The clock lane follows in
# AC on its own. Every AC source sits at the pad's DC level from the first copy, so each
# circuit is linearised where the link runs.
step "front ends"
simulate frontend
pad_level=$(result frontend pad_9)
common=$(result frontend common_9)
echo ".param pad_level=$pad_level common=$common" >> levels.inc
echo "let common_level = $common" >> levels.ctl
simulate clock_frontend

# tables: every file on the same frequencies, each value finite
table() {
  awk -v name="$2" -v prefix="$3" '
    NF != 3 || $1 !~ /^[0-9.eE+-]+$/ { print "characterise: bad line " NR " in " FILENAME > "/dev/stderr"; exit 1 }
    { printf "%s%s %.6g %.6g %.6g\n", name, prefix, $1, $2, $3; n++ }
    END { if (n < 161) { print "characterise: only " n " points in " FILENAME > "/dev/stderr"; exit 1 } }' "$1"
}
: > frontend_tables.txt
for ((code = 0; code < 16; code++)); do
  table frontend_$code.txt frontend_response " $code" >> frontend_tables.txt
  offset=$(result frontend offset_$code)
  echo "frontend_offset $code $offset" >> frontend_offsets.txt
done
table frontend_input.txt frontend_input "" >> frontend_tables.txt
table clock_response.txt clock_response "" >> frontend_tables.txt
table clock_input.txt clock_input "" >> frontend_tables.txt
if [ "$(awk '{ print $(NF - 2) }' frontend_tables.txt | awk '{ f[$1]++ } END { for (k in f) n++; print n }')" != 161 ]; then
  fail "the front-end tables do not share one frequency list, see $work/frontend_*.txt"
fi

# Slicer
# The nominal slicer is driven as the CTLE drives it: each input through the CTLE's 680 ohm
# load from an ideal source at the CTLE's output common mode at boost 9, with the 20 um
# wire and about 5 fF of CTLE drains on each input. The odd slicer shares its inputs on
# the complementary clock, as in the lane, and its SR latch sits on its outputs. The
# bench clock comes through 50 ohm and two inverters as in bench/slicer.sh, and starts
# high, so the first decision follows a whole precharge. The threshold on
# (ctle_p - ctle_n) is found by bisection: code 0 over +-15 mV to 7 uV, as the
# sensitivity run is centred on it, codes 1 and -1 over 8 mV either side of it, and
# each larger code around twice the step of the code of half its size. A search that
# ends on an edge of its span runs again over +-0.3 V.
trim_codes="0 1 -1 2 -2 4 -4 8 -8 16 -16 32 -32 63 -63"
step "slicer thresholds"
simulate slicer

: > slicer_trim.txt
for code in $trim_codes; do
  pinned=$(result slicer "pinned_$code")
  awk -v p="$pinned" 'BEGIN { exit !(p == 0) }' || fail "threshold at trim $code lies beyond +-0.3 V, see $work/slicer.log"
  threshold=$(result slicer "trim_$code")
  awk -v c="$code" -v v="$threshold" 'BEGIN { printf "%d %.6g\n", c, v }' >> slicer_trim.txt
done
sort -n -o slicer_trim.txt slicer_trim.txt
slicer_offset=$(result slicer trim_0)
slicer_offset=$(awk -v v="$slicer_offset" 'BEGIN { printf "%.6g", v }')
echo ".param slicer_offset=$slicer_offset" >> levels.inc

# Sensitivity
# After a decision on 20 mV the other way, the input alternates about the threshold at
# trim 0, shrinking by 30 % each decision from 10 mV to 11 uV. A decision is correct when
# the SR latch takes the side of the input, and the sensitivity is the smallest overdrive
# decided correctly before the first error. The overdrive is read at the sources, as the
# thresholds are, because the odd slicer's kickback is already on the inputs when the
# slicer under test samples them.
step "slicer sensitivity"
simulate sensitivity
awk -v threshold="$slicer_offset" -v middle=$middle -v period=$period -v count=$decisions -v read=$latch_read '
  NF != 6 { print "characterise: bad line " NR " in sensitivity_wave.txt" > "/dev/stderr"; exit 1 }
  { n++; t[n] = $1; clock[n] = $2; difference[n] = $4; q[n] = $6 }
  function index_of(x,   lo, hi, mid) {
    lo = 1; hi = n
    while (hi - lo > 1) { mid = int((lo + hi) / 2); if (t[mid] <= x) lo = mid; else hi = mid }
    return lo
  }
  function at(v, x,   k) { k = index_of(x); return v[k] + (x - t[k]) / (t[k + 1] - t[k]) * (v[k + 1] - v[k]) }
  END {
    best = -1
    for (k = 0; k <= count; k++) {
      start = -1
      for (j = index_of(k * period + 40e-12); j < n && t[j] < k * period + 150e-12; j++)
        if (clock[j] < 0.4 * middle && clock[j + 1] >= 0.4 * middle) {
          start = t[j] + (0.4 * middle - clock[j]) / (clock[j + 1] - clock[j]) * (t[j + 1] - t[j]); break
        }
      if (start < 0) { print "characterise: no sampling edge " k " in sensitivity_wave.txt" > "/dev/stderr"; exit 1 }
      overdrive = at(difference, start - 5e-12) - threshold
      decided = at(q, (k + 1) * period + read) > middle
      correct = decided == (overdrive > 0)
      printf "decision %d overdrive %.4g decided %d\n", k, overdrive, decided > "sensitivity.txt"
      if (k == 0) {
        if (!correct) { print "characterise: the opening decision of the sensitivity run is wrong" > "/dev/stderr"; exit 1 }
        continue
      }
      if (!correct) break
      best = overdrive < 0 ? -overdrive : overdrive
    }
    if (best < 0) { print "characterise: the slicer missed 10 mV in the sensitivity run" > "/dev/stderr"; exit 1 }
    if (k > count) printf "note: every decision was correct, down to %.3g V\n", best > "sensitivity.txt"
    printf "%.6g\n", best
  }' sensitivity_wave.txt > sensitivity_value.txt || fail "sensitivity figures failed, see $work/sensitivity.log"
slicer_sensitivity=$(cat sensitivity_value.txt)

# Clock path
# The restore input is driven as in bench/delay.sh, and the tree is the lane's: this
# wire's buffer with the other fifteen shares folded into one, the coarse line and both
# interpolators, with the slicer, divider and demultiplexer gates as capacitors.
step "clock path at code 0"
simulate restore_bias
restore_bias=$(result restore_bias bias)
echo ".param restore_bias=$restore_bias" >> levels.inc

# Code 0 alone: the tap times that set the sweep's schedule, edge after edge down the
# path from the input crossing at 2T
simulate clock_start
edges_awk='
  function crossing(column, level, from,   j, a, b) {
    for (j = 2; j <= n; j++) if (t[j] > from) {
      a = v[j - 1, column] - level; b = v[j, column] - level
      if (a < 0 && b >= 0) return t[j - 1] + a / (a - b) * (t[j] - t[j - 1])
    }
    return -1
  }
  { n++; t[n] = $1; for (c = 1; c <= NF / 2; c++) v[n, c] = $(2 * c) }'
awk -v middle=$middle -v period=$period "$edges_awk"'
  END {
    for (j = 1; j <= n; j++) v[j, 18] = v[j, 1] - v[j, 2]
    input = crossing(18, 0, 2 * period - 10e-12)
    trunk = crossing(3, middle, input); wire = crossing(4, middle, trunk)
    tap[0] = crossing(5, middle, wire)
    for (k = 1; k <= 8; k++) tap[k] = crossing(5 + k, middle, tap[k - 1])
    even = crossing(14, middle, tap[0])
    if (input < 0 || trunk < 0 || wire < 0 || even < 0 || tap[8] < 0) {
      print "characterise: clock path edge missing in clock_start_wave.txt" > "/dev/stderr"; exit 1
    }
    printf "even %.6g\n", even
    for (k = 0; k <= 8; k++) printf "tap%d %.6g\n", k, tap[k]
  }' clock_start_wave.txt > clock_start.txt || fail "clock path at code 0 failed, see $work/clock_start.log"

# Code sweep
# The two interpolators are the same cell on the same taps with the same loads, so at one
# code their outputs are the same. The sweep runs them 64 codes apart, the even one over
# 0 to 63 and the odd one over 64 to 127, and takes both edges of each. A code changes
# 12 ps after the rising output edge of the code before, where the taps it selects are
# settled, and its falling edge (rising clock_b) and then its rising edge are taken in its
# last period. The expected edge of each code comes from the tap times at code 0, since
# the code moves the edge by code/16 taps. The first code holds four periods while the
# restore's coupling node settles, and the insertion delay is taken on its last one.
# Every fourth code holds two periods, because the decoder outputs of the fine code's two
# upper bits drive 8 and 16 fins and settle too late for the falling edge 85 ps after
# the change (4 ps early at ss). A code that changes the coarse step holds four, because the multiplexer node
# never reaches a rail and takes about three periods to forget the old tap.
hold=4
awk -v period=$period -v vdd=$vdd -v hold=$hold '
  $1 == "even" { reference = $2 } $1 ~ /^tap/ { tap[substr($1, 4) + 0] = $2 }
  function expected(code,   position, low) {
    position = code / 16; low = int(position); if (low > 7) low = 7
    return tap[low] + (position - low) * (tap[low + 1] - tap[low]) - tap[0]
  }
  END {
    for (side = 0; side < 2; side++) {
      base = 64 * side; name = side ? "odd" : "even"
      for (k = 0; k < 7; k++) {
        level[k] = int(base / 2 ^ k) % 2
        pwl[k] = sprintf("v%s%d %s%d 0 pwl(0 %s", name, k, name, k, level[k] ? vdd : 0)
      }
      start[base] = 0; periods[base] = hold; last[base] = hold - 1
      for (code = base + 1; code < base + 64; code++) {
        start[code] = reference + last[code - 1] * period + expected(code - 1) + 12e-12
        periods[code] = code % 16 == 0 ? 4 : code % 4 == 0 ? 2 : 1
        last[code] = last[code - 1] + periods[code]
        for (k = 0; k < 7; k++) {
          bit = int(code / 2 ^ k) % 2
          if (bit != level[k]) {
            pwl[k] = pwl[k] sprintf(" %.6g %s %.6g %s", start[code], level[k] ? vdd : 0, start[code] + 5e-12, bit ? vdd : 0)
            level[k] = bit
          }
        }
      }
      start[base + 64] = reference + last[base + 63] * period + expected(base + 63) + 12e-12
      for (code = base; code < base + 64; code++)
        printf "slot %s %d %.6g %.6g %d %d\n", name, code, start[code], start[code + 1], periods[code], last[code] > "clock_schedule.txt"
      for (k = 6; k >= 0; k--) print pwl[k] ")" > "clock_codes.inc"
    }
  }' clock_start.txt || fail "no schedule for the code sweep"
sweep_stop=$(awk '$1 == "slot" && $5 > stop { stop = $5 } END { printf "%.6g", stop + 10e-12 }' clock_schedule.txt)
echo "set sweep_stop = $sweep_stop" >> levels.ctl
step "code sweep"
simulate clock_sweep

# The last period of each slot must hold exactly one rising edge and one sampling edge
# before it. Earlier periods are not checked, because at ss a change of coarse step can
# swallow the next clock pulse.
awk -v middle=$middle -v period=$period -v hold=$hold '
  FILENAME ~ /schedule/ {
    if ($1 == "slot") { slots++; side[slots] = $2; code[slots] = $3; from[slots] = $4; to[slots] = $5; periods[slots] = $6; last[slots] = $7 }
    next
  }'"$edges_awk"'
  function edges(column, a, b,   j, x, y, count) {
    count = 0
    for (j = 2; j <= n; j++) if (t[j] >= a && t[j] < b) {
      x = v[j - 1, column] - middle; y = v[j, column] - middle
      if (x < 0 && y >= 0) { count++; found = t[j - 1] + x / (x - y) * (t[j] - t[j - 1]) }
    }
    return count
  }
  END {
    if (slots != 128) { print "characterise: the sweep schedule holds " slots " slots" > "/dev/stderr"; exit 1 }
    for (s = 1; s <= slots; s++) {
      rise_column = side[s] == "even" ? 14 : 16
      if (edges(rise_column, to[s] - period, to[s]) != 1) {
        printf "characterise: no single rising edge in the last period of code %d\n", code[s] > "/dev/stderr"; exit 1
      }
      rise = found
      if (edges(rise_column + 1, rise - period, rise) != 1) {
        printf "characterise: no single sampling edge in the last period of code %d\n", code[s] > "/dev/stderr"; exit 1
      }
      even[code[s]] = rise - last[s] * period
      odd[code[s]] = found - last[s] * period + period / 2
      if (code[s] == 0) zero = rise
    }
    for (c = 0; c < 128; c++) if (!(c in even)) { print "characterise: no edge at code " c > "/dev/stderr"; exit 1 }

    # insertion: the input crossing that the code 0 edge follows, traced as at the start
    for (j = 1; j <= n; j++) v[j, 18] = v[j, 1] - v[j, 2]
    input = crossing(18, 0, (2 + hold - 1) * period - 10e-12)
    trunk = crossing(3, middle, input); wire = crossing(4, middle, trunk)
    tap0 = crossing(5, middle, wire); edge = crossing(14, middle, tap0)
    if (input < 0 || edge < 0 || (edge - zero) ^ 2 > 1e-26) {
      print "characterise: the insertion edge is not the code 0 edge of the sweep" > "/dev/stderr"; exit 1
    }
    printf "%.6g\n", edge - input > "insertion.txt"
    for (c = 0; c < 128; c++) printf "delay_even %d %.6g\n", c, even[c] - even[0] > "delay_even.txt"
    for (c = 0; c < 128; c++) printf "delay_odd %d %.6g\n", c, odd[c] - even[0] > "delay_odd.txt"
  }' clock_schedule.txt clock_sweep_wave.txt || fail "code sweep figures failed, see $work/clock_sweep.log"
insertion=$(cat insertion.txt)

# Parameter file
# Written under a temporary name next to the output and moved there whole.
temporary=$(mktemp "$output.XXXXXX")
trap 'rm -f "$temporary"' EXIT
cpu=$(awk 'NF == 2 { s += $1 + $2; n++ } END { if (n < 1) exit 1; printf "%.1f", s }' cpu.txt) || fail "no CPU times in $work/cpu.txt"
{
  echo "# Scrim link model parameters from transistor runs of the blocks (bench/characterise.sh)"
  echo "# corner $corner: vdd $vdd V, $SIGNOFF_TEMP C, rscale $SIGNOFF_RSCALE, cscale $SIGNOFF_CSCALE, wire_x $SIGNOFF_WIRE_X"
  echo "# $(wc -l < cpu.txt) ngspice runs, $cpu CPU-seconds"
  echo "corner $corner"
  echo "vdd $vdd"
  echo "ui $(picoseconds 1 %.6g)e-12"
  awk '$1 == "even_launch" { e = $2 } $1 == "odd_launch" { o = $2 } $1 == "clock_launch" { c = $2 }
    END {
      printf "# data pad at half swing %.4g s after the rising bench edge for an even bit and %.4g s after\n", e, o
      printf "# the falling edge for an odd bit, so odd bits leave %.3g s later than half a period after even ones\n", o - e
      printf "# forwarded clock pad rising through its mean %.4g s after the rising bench edge\n", c
    }' tx_timing.txt
  cat tx_pulse.txt tx_levels.txt
  cat frontend_offsets.txt
  cat frontend_tables.txt
  echo "slicer_offset $slicer_offset"
  awk '{ print "slicer_trim", $1, $2 }' slicer_trim.txt
  echo "slicer_sensitivity $slicer_sensitivity"
  echo "clock_insertion $insertion"
  cat delay_even.txt delay_odd.txt
  cat tx_energy.txt
} > "$temporary"

# every value line must be finite before the file is moved into place
awk '!/^#/ { for (k = 2; k <= NF; k++) if ($k !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ && !($1 == "corner" && k == 2) && !($1 == "energy" && k == 2)) {
         printf "characterise: line %d of the parameter file is not numeric: %s\n", NR, $0 > "/dev/stderr"; exit 1 } }' "$temporary" ||
  fail "parameter file incomplete, $output not written"
chmod 644 "$temporary"
mv "$temporary" "$output"
trap - EXIT

# summary for the bench log
awk -v cpu="$cpu" -v unit="$(picoseconds 1 %.6g)e-12" '
  $1 == "tx_level_zero" { zero = $2 } $1 == "tx_level_one" { one = $2 }
  $1 == "tx_pulse" { peak = 0; for (k = 4; k <= NF; k++) if ($k > peak) peak = $k }
  $1 == "slicer_offset" { offset = $2 } $1 == "slicer_sensitivity" { sensitivity = $2 }
  $1 == "slicer_trim" && $2 == 63 { top = $3 } $1 == "slicer_trim" && $2 == -63 { bottom = $3 }
  $1 == "clock_insertion" { insertion = $2 }
  $1 == "delay_even" && $2 == 127 { range = $3 }
  $1 == "frontend_response" && $2 == 9 {
    gain = sqrt($4 ^ 2 + $5 ^ 2)
    if (!low) low = gain
    if ($3 <= 6e9) { below = gain; below_f = $3 } else if (!above) { above = gain; above_f = $3 }
  }
  END {
    high = below + (above - below) * (log(6e9) - log(below_f)) / (log(above_f) - log(below_f))
    printf "frontend_gain_dc_db = %.3f\nfrontend_gain_6ghz_db = %.3f\n", 20 * log(low) / log(10), 20 * log(high) / log(10)
    printf "tx_pulse_peak_mv = %.2f\ntx_swing_mvpp = %.2f\ntx_offset_pct = %.3f\n", 1e3 * peak, 1e3 * (one - zero), 100 * (one + zero) / 2 / (one - zero)
    printf "slicer_offset_mv = %.3f\ntrim_step_mv = %.4f\nslicer_sensitivity_mv = %.4g\n", 1e3 * offset, 1e3 * (top - bottom) / 126, 1e3 * sensitivity
    printf "clock_insertion_ps = %.2f\ndelay_range_ui = %.4f\ncharacterise_cpu_seconds = %s\n", 1e12 * insertion, range / unit, cpu
  }' "$output"
