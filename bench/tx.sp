* tx: PRBS7 at 12 Gb/s through the transmitter slice into the long channel

.include ../analog/tx_driver.sp
.include ../analog/tx_slice.sp
.include ../channel/netlists/channel_long.sp

* supplies
vdd_data vdd_data 0 {vdd}
vdd_clock vdd_clock 0 {vdd}

* bench clock, 6 GHz through 50 ohm, rising edges at 20 ps + k * 166.667 ps
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 68.333p 166.667p)
rclock clock_source clock_in 50

* Reset is released on a falling bench clock edge, midway between rising edges. The first clock_1p5
* rising edge then comes near 853 ps plus the clock path delay, and every
* 666.7 ps after it; the words change midway between those edges.
vreset reset_source 0 pwl(0 {vdd} 770p {vdd} 785p 0)
rreset reset_source reset 50

* PRBS7 words, bits 88 to 151 of the pattern, from 1266.667 ps at 1.5 GHz
.include stimulus/tx_prbs7_words.inc
rword0 word0 d0 50
rword1 word1 d1 50
rword2 word2 d2 50
rword3 word3 d3 50
rword4 word4 d4 50
rword5 word5 d5 50
rword6 word6 d6 50
rword7 word7 d7 50

* transmitter, all segment groups on
Xtx clock_in reset d7 d6 d5 d4 d3 d2 d1 d0 vdd_data vdd_data vdd_data vdd_data near clock_near clock_1p5 vdd_data vdd_clock 0 tx_slice

* data wire, pads at both ends, 50 ohm at the far end
* The far-end load is the specification's 50 ohm and does not follow rscale, because
* the spread belongs to the design's own resistors such as the back termination.
Xchannel near far_pad channel_long
Xfar_pad far_pad far 0 0 pad_esd
rfar far 0 50

* clock wire into 50 ohm
rclock_far clock_near 0 {50*rscale}

* The largest step is 1.5 ps. Against a 1 ps step it moves the swings by at most 0.05 mV and
* the clock edges by at most 0.05 ps, the size of the 1 ps step's own error.
.tran 1p 7.8n 0 1.5p
.option klu

.control
set num_threads=1
run

* energy over six words of PRBS, per bit at 12 Gb/s
let data_power = -i(vdd_data) * v(vdd_data)
let clock_power = -i(vdd_clock) * v(vdd_clock)
meas tran data_power_mean avg data_power from=2.5n to=6.5n
meas tran clock_power_mean avg clock_power from=2.5n to=6.5n
let tx_data_energy_pj_per_bit = data_power_mean / 12e9 * 1e12
let tx_clock_lane_energy_pj_per_bit = clock_power_mean / 12e9 * 1e12
print tx_data_energy_pj_per_bit tx_clock_lane_energy_pj_per_bit

* clock_6 edges at the driver segments, 20 to 80 % of the supply
let edge_low = 0.2 * v(vdd_data)[0]
let edge_high = 0.8 * v(vdd_data)[0]
meas tran clock_rise trig v(xtx.clock_6) val=$&edge_low rise=20 targ v(xtx.clock_6) val=$&edge_high rise=20
meas tran clock_fall trig v(xtx.clock_6) val=$&edge_high fall=20 targ v(xtx.clock_6) val=$&edge_low fall=20
meas tran clock_b_rise trig v(xtx.clock_6_b) val=$&edge_low rise=20 targ v(xtx.clock_6_b) val=$&edge_high rise=20
meas tran clock_b_fall trig v(xtx.clock_6_b) val=$&edge_high fall=20 targ v(xtx.clock_6_b) val=$&edge_low fall=20
let clock_6_rise_ps = clock_rise * 1e12
let clock_6_fall_ps = clock_fall * 1e12
let clock_6_b_rise_ps = clock_b_rise * 1e12
let clock_6_b_fall_ps = clock_b_fall * 1e12
print clock_6_rise_ps clock_6_fall_ps clock_6_b_rise_ps clock_6_b_fall_ps

* Word 0 is captured on the clock_1p5 edge that follows bench clock edge 9,
* and its d0 is driven in the clock_6 high phase of bench clock edge 12. The
* forwarded clock's rising crossing at the near end marks that phase.
meas tran clock_edge when v(clock_near)=0 rise=1 td=1950p
let first_bit_time = clock_edge

* Levels of long runs are taken as the extremes of a two-UI running mean,
* which removes the bit-rate ripple of the charge pump.
linearize v(near) v(far)

* bits at the near end, sampled mid-UI
compose expected values 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
let tx_bits_checked = length(expected)
let tx_bit_errors = 0
let bit = 0
while bit < tx_bits_checked
  let index = floor((tran1.first_bit_time + (bit + 0.5) * 83.3333e-12) / 1e-12 + 0.5)
  let sent = v(near)[index] gt 0
  if sent ne expected[bit]
    let tx_bit_errors = tx_bit_errors + 1
  end
  let bit = bit + 1
end
print tx_bit_errors tx_bits_checked

let near_sum = integ(v(near))
let far_sum = integ(v(far))
let points = length(near_sum)
let span = 167
let near_mean = (near_sum[span, points - 1] - near_sum[0, points - 1 - span]) / (span * 1e-12)
let far_mean = (far_sum[span, points - 1] - far_sum[0, points - 1 - span]) / (span * 1e-12)

* windows: near end 2.7 to 7.5 ns, far end 3.0 to 7.8 ns
let near_first = 2700
let near_last = 7500 - span
let far_first = 3000
let far_last = 7799 - span
let near_window = near_mean[near_first, near_last]
let far_window = far_mean[far_first, far_last]
let near_high = vecmax(near_window)
let near_low = vecmin(near_window)
let far_high = vecmax(far_window)
let far_low = vecmin(far_window)
let near_end_swing_mvpp = (near_high - near_low) * 1000
let far_end_swing_mvpp = (far_high - far_low) * 1000
let tx_offset_pct = 100 * (near_high + near_low) / 2 / (near_high - near_low)
let far_offset_pct = 100 * (far_high + far_low) / 2 / (far_high - far_low)
let near_high_mv = near_high * 1000
let near_low_mv = near_low * 1000
let far_high_mv = far_high * 1000
let far_low_mv = far_low * 1000
print far_end_swing_mvpp near_end_swing_mvpp tx_offset_pct far_offset_pct
print near_high_mv near_low_mv far_high_mv far_low_mv
.endc
.end
