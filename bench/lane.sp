* Scrim lane: the whole slice on transistors, long coupled channel with aggressor

* corner, netlist and lane settings, written by bench/lane.sh
.include lane_setup.inc

.include ../analog/tx_driver.sp
.include ../analog/tx_slice.sp
.include ../analog/rx_data_lane.sp
.include ../analog/rx_clock_lane.sp
.include ../analog/scrim_slice.sp
.include ../channel/netlists/channel_long_coupled.sp
.include ../channel/netlists/channel_long.sp

* kit buffer, PRBS7 words and the aggressor's PRBS31, written by bench/lane.sh
.include kit_buffer.sp
.include words.inc
.include aggressor.inc

* trained codes and the operating point guess, written by bench/lane.sh
.include lane_codes.inc
.include lane_nodesets.inc

* supplies, one each for energy
vtx vdd_tx 0 {vdd}
vrx vdd_rx 0 {vdd}
vclock vdd_clock 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}

* bench clock through 50 ohm
vclock_in clock_source 0 pulse(0 {vdd} 100p 15p 15p {clock_high} {clock_period})
rclock_in clock_source clock_in 50

* transmitter reset, released between bench clock rising edges
vreset_tx reset_tx 0 pwl(0 {vdd} {reset_from} {vdd} {reset_to} 0)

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

* slice, every transmitter segment enabled
xslice clock_in reset_tx reset_rx d7 d6 d5 d4 d3 d2 d1 d0 high
+ tx_data tx_clock rx_data rx_clock
+ boost3 boost2 boost1 boost0
+ trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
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

* run length and largest step
.csparam tstop={tstop}
.csparam step={step}

* 100 Mohm on every node (7 nA at most) lets source stepping finish the operating point,
* where it fails on the flying capacitors without it, and with 1 Gohm at ss on the drawn
* trim. Gmin stepping never converges here, so it is skipped.
.options klu method=gear rshunt=1e8 gminsteps=0 acct

.control
set num_threads=1
save time v(even3) v(even2) v(even1) v(even0) v(odd3) v(odd2) v(odd1) v(odd0) v(wire_clock)
+ v(xslice.xdata.ctle_p) v(xslice.xdata.ctle_n) v(xslice.xdata.clock_even) v(xslice.xdata.clock_odd_b)
+ v(tx_data) v(rx_data) v(rx_clock) v(clock_in) v(clock_1p5) v(word_clock)
+ i(vtx) i(vrx) i(vclock)

* A stop every 2 ns gives a progress line. Each stop lands a time point on its mark, which
* moves the waveforms by far less than the step check's tolerance.
let mark = 2n
let marks = 0
while mark < tstop
  stop when time = $&mark
  let mark = mark + 2n
  let marks = marks + 1
end
echo lane: operating point and transient to $&tstop s
tran 1p $&tstop 0 $&step
while marks > 0
  let reached = time[length(time) - 1]
  echo lane: transient at $&reached s of $&tstop
  resume
  let marks = marks - 1
end
rusage all
write lane.raw
.endc
.end
