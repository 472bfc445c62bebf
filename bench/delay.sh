#!/usr/bin/env bash
# Clock path delay from the restore input to the even slicer clock, over all 128 codes
set -euo pipefail
cd "$SIGNOFF_DIR"

# self-bias point of the restore input, from its own operating point
cat > bias.sp <<EOF2
* restore self-bias
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
vsp in_p 0 0.5
vsn in_n 0 0.5
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore
.control
op
print v(xrestore.gp)
.endc
.end
EOF2
if ! ngspice -b bias.sp > bias.log 2>&1; then
  echo "delay: restore operating point failed, see $SIGNOFF_DIR/bias.log" >&2
  exit 1
fi
bias=$(awk '/^v\(xrestore.gp\) = / { print $3 }' bias.log)
if [ -z "$bias" ]; then
  echo "delay: no restore bias in $SIGNOFF_DIR/bias.log" >&2
  exit 1
fi
middle=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')

cat > delay.sp <<EOF2
* clock path delay over the interpolator codes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option klu

vdd vdd 0 {vdd}
vline line 0 {vdd}

* forwarded clock at the termination output, +-100 mV differential, 15 ps edges
* The waveform starts at mid-swing on a rising edge, so the coupling capacitors
* begin at their mean and input edges cross at 0, T, 2T and so on.
.param cm=0.5 amp=0.05
vsp src_p 0 pwl(0 {cm} 7.5p {cm+amp} 75.833p {cm+amp} 90.833p {cm-amp} 159.167p {cm-amp} 166.667p {cm}) r=0
vsn src_n 0 pwl(0 {cm} 7.5p {cm-amp} 75.833p {cm-amp} 90.833p {cm+amp} 159.167p {cm+amp} 166.667p {cm}) r=0
rsp src_p in_p 50
rsn src_n in_n 50

* restore and trunk, this wire's buffer and fifteen other wires' shares
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore
xbuffer trunk wire_clock vdd 0 rx_clock_buffer
xshare1 trunk share1 vdd 0 rx_clock_buffer
xshare2 trunk share2 vdd 0 rx_clock_buffer
xshare3 trunk share3 vdd 0 rx_clock_buffer
xshare4 trunk share4 vdd 0 rx_clock_buffer
xshare5 trunk share5 vdd 0 rx_clock_buffer
xshare6 trunk share6 vdd 0 rx_clock_buffer
xshare7 trunk share7 vdd 0 rx_clock_buffer
xshare8 trunk share8 vdd 0 rx_clock_buffer
xshare9 trunk share9 vdd 0 rx_clock_buffer
xshare10 trunk share10 vdd 0 rx_clock_buffer
xshare11 trunk share11 vdd 0 rx_clock_buffer
xshare12 trunk share12 vdd 0 rx_clock_buffer
xshare13 trunk share13 vdd 0 rx_clock_buffer
xshare14 trunk share14 vdd 0 rx_clock_buffer
xshare15 trunk share15 vdd 0 rx_clock_buffer
* clock lane dividers on the complement
cdivider trunk_b 0 {2f*cscale}

* coarse line and both interpolators, on their own supply
xline wire_clock tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 line 0 rx_delay_coarse
xeven tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 code6 code5 code4 code3 code2 code1 code0
+ clock_even clock_even_b line 0 rx_interpolator
xodd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd 0 0 0 0 0 0
+ clock_odd clock_odd_b line 0 rx_interpolator

* slicer, divider and demultiplexer gates on the interpolator outputs
cslicer_even clock_even 0 {3f*cscale}
cother_even clock_even_b 0 {2f*cscale}
cslicer_odd clock_odd 0 {3f*cscale}
cother_odd clock_odd_b 0 {2f*cscale}

* code ties, set for each run
vcode6 code6 0 dc 0
vcode5 code5 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

* Each run starts from these initial conditions, not from an operating point,
* because every inverter chain sits at mid-rail at DC and Newton stalls there.
.ic v(in_p)=0.5 v(in_n)=0.5 v(xrestore.gp)=$bias
+ v(xrestore.ap)=$bias v(xrestore.an)=$bias

.control
let period = 166.667e-12
let code = 0
let bit = 0
let level = 0
let start = 0
let stop = 0

* settled path at code 0, from the input edge at 2T
tran 1p 700p 0 2p uic
meas tran trunk_edge when v(trunk)=$middle rise=1 td=333.333p
set edge = "\$&trunk_edge"
meas tran wire_edge when v(wire_clock)=$middle rise=1 td=\$edge
set edge = "\$&wire_edge"
meas tran tap_edge when v(tap0)=$middle rise=1 td=\$edge
set edge = "\$&tap_edge"
meas tran out_edge when v(clock_even)=$middle rise=1 td=\$edge
meas tran line_current avg i(vline) from=333.333p to=500p
meas tran trunk_current avg i(vdd) from=333.333p to=500p
let insertion = (out_edge - 333.333e-12)*1e12
let line_power = -line_current*$SIGNOFF_VDD*1e6
let trunk_power = -trunk_current*$SIGNOFF_VDD*1e6
set insertion = "\$&insertion"
set line_power = "\$&line_power"
set trunk_power = "\$&trunk_power"
echo "insertion \$insertion"
echo "line_power \$line_power"
echo "trunk_power \$trunk_power"

* Every code is timed on the response to the input edge at T. The window opens
* 20 ps before the previous code's edge, so the response to the edge at 0 never
* counts, and each run stops 40 ps after that edge. Loop vectors live in the
* constant plot, so they are only set while no simulation plot is current.
destroy all
let start = period + \$insertion*1e-12 - 20e-12
while code < 128
  let bit = 0
  while bit < 7
    let level = $SIGNOFF_VDD * (floor(code/2^bit) % 2)
    set level = "\$&level"
    set bit = "\$&bit"
    alter vcode\$bit dc = \$level
    let bit = bit + 1
  end
  let stop = start + 60e-12
  set start = "\$&start"
  set stop = "\$&stop"
  tran 1p \$stop 0 2p uic
  meas tran edge when v(clock_even)=$middle rise=1 td=\$start
  let delay = (edge - period)*1e12
  set delay = "\$&delay"
  set edge = "\$&edge"
  set code = "\$&code"
  echo "result \$code \$delay"
  destroy all
  let start = \$edge - 20e-12
  let code = code + 1
end
.endc
.end
EOF2

if ! ngspice -b delay.sp > delay.log 2>&1; then
  echo "delay: ngspice failed, see $SIGNOFF_DIR/delay.log" >&2
  exit 1
fi
if grep -Eiq "failed|error|abort|too small|no such" delay.log; then
  grep -Ei "failed|error|abort|too small|no such" delay.log | head -5 >&2
  exit 1
fi

awk '
  $1 == "result" { delay[$2] = $3; count++ }
  $1 == "insertion" { insertion = $2 }
  $1 == "line_power" { line = $2 }
  $1 == "trunk_power" { trunk = $2 }
  END {
    if (count != 128 || insertion == "" || line == "" || trunk == "") {
      print "delay: missing results in delay.log" > "/dev/stderr"; exit 1
    }
    maxstep = -1e9; minstep = 1e9
    for (k = 1; k < 128; k++) {
      step = delay[k] - delay[k - 1]
      if (step > maxstep) maxstep = step
      if (step < minstep) minstep = step
    }
    for (k = 0; k < 128; k++) printf "%d %.4f\n", k, delay[k] > "delay_codes.txt"
    printf "range_ui = %.4f\n", (delay[127] - delay[0]) / 83.3333
    printf "max_step_ps = %.4f\n", maxstep
    printf "min_step_ps = %.4f\n", minstep
    printf "insertion_delay_ps = %.3f\n", insertion
    printf "line_energy_pj_per_bit = %.4f\n", line * 1e-6 / 12e9 * 1e12
    printf "clock_share_energy_pj_per_bit = %.4f\n", trunk / 16 * 1e-6 / 12e9 * 1e12
  }' delay.log
