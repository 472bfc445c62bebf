* tx_charge: the data driver on a supply of its own, PRBS7 at 12 Gb/s into the long channel

.include ../analog/tx_driver.sp
.include ../channel/netlists/channel_long.sp

* supplies
vdd_data vdd_data 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_clock vdd_clock 0 {vdd}

* bench clock and reset as in the tx bench
vclock clock_source 0 pulse(0 {vdd} 20p 15p 15p 68.333p 166.667p)
rclock clock_source clock_in 50
vreset reset_source 0 pwl(0 {vdd} 770p {vdd} 785p 0)
rreset reset_source reset 50

* 24 PRBS7 words from the pattern's start, from 1266.667 ps at 1.5 GHz. Bit 0 leaves on
* the bench clock edge at 2.0275 ns, as word 0 of the tx bench does.
.include stimulus/tx_charge_words.inc
rword0 word0 d0 50
rword1 word1 d1 50
rword2 word2 d2 50
rword3 word3 d3 50
rword4 word4 d4 50
rword5 word5 d5 50
rword6 word6 d6 50
rword7 word7 d7 50

* tx_slice placed part by part, so that the data driver alone draws from vdd_driver
Xclock_buffer clock_in clock_6 clock_6_b vdd_data 0 tx_clock_buffer
Xdivide_3 clock_6 clock_6_b reset clock_3 clock_3_b vdd_data 0 clock_divider
Xdivide_1p5 clock_3 clock_3_b reset clock_1p5 clock_1p5_b vdd_data 0 clock_divider
Xserializer d7 d6 d5 d4 d3 d2 d1 d0 clock_1p5 clock_3 clock_6 clock_6_b data_even data_odd vdd_data 0 tx_serializer
cdata_even data_even 0 {2f*cscale}
cdata_odd data_odd 0 {2f*cscale}
Xdata_driver data_even data_odd clock_6 clock_6_b vdd_data vdd_data vdd_data vdd_data line_data vdd_driver 0 tx_driver
Xdata_pad near line_data vdd_data 0 pad_esd
Xclock_driver clock_6 clock_6_b line_clock vdd_clock 0 tx_driver_clock
Xclock_pad clock_near line_clock vdd_clock 0 pad_esd

* data wire into 50 ohm, clock wire into 50 ohm
Xchannel near far_pad channel_long
Xfar_pad far_pad far 0 0 pad_esd
rfar far 0 {50*rscale}
rclock_far clock_near 0 {50*rscale}

* Added top-plate load, 0 until the second run. ngspice ties a top-level element to a
* node inside a subcircuit by its flattened name.
ctop3_even xdata_driver.xgroup3.xeven.top 0 0
ctop3_odd xdata_driver.xgroup3.xodd.top 0 0
ctop2_even xdata_driver.xgroup2.xeven.top 0 0
ctop2_odd xdata_driver.xgroup2.xodd.top 0 0
ctop1_even xdata_driver.xgroup1.xeven.top 0 0
ctop1_odd xdata_driver.xgroup1.xodd.top 0 0
ctop0_even xdata_driver.xgroup0.xeven.top 0 0
ctop0_odd xdata_driver.xgroup0.xodd.top 0 0

.control
set num_threads=1
save i(vdd_driver) i(vdd_data) v(near) v(xdata_driver.xgroup1.xeven.top) v(xdata_driver.xgroup1.xeven.bottom) v(xdata_driver.xgroup1.xeven.hi) v(xdata_driver.xgroup1.xeven.precharge)
+ @n.xdata_driver.xgroup1.xeven.nprecharge_top[iseff] @n.xdata_driver.xgroup1.xeven.nprecharge_top[qd] @n.xdata_driver.xgroup1.xeven.ntrim_precharge_top[iseff] @n.xdata_driver.xgroup1.xeven.nhi_top[iseff]
+ @n.xdata_driver.xgroup1.xeven.nhi_top[qs] @n.xdata_driver.xgroup1.xeven.nlo_top[qd] @n.xdata_driver.xgroup1.xeven.nlo_bottom[ideff] @n.xdata_driver.xgroup1.xeven.nlo_bottom[qs]
+ @n.xdata_driver.xgroup1.xeven.nhi_bottom[ideff] @n.xdata_driver.xgroup1.xeven.nhi_bottom[qd] @n.xdata_driver.xgroup1.xeven.nprecharge_bottom[ideff] @n.xdata_driver.xgroup1.xeven.nprecharge_bottom[qd]
+ @n.xdata_driver.xgroup1.xeven.ntrim_bottom[qd] v(xdata_driver.xgroup1.xodd.top) v(xdata_driver.xgroup1.xodd.bottom) v(xdata_driver.xgroup1.xodd.hi)
+ v(xdata_driver.xgroup1.xodd.precharge) @n.xdata_driver.xgroup1.xodd.nprecharge_top[iseff] @n.xdata_driver.xgroup1.xodd.nprecharge_top[qd] @n.xdata_driver.xgroup1.xodd.ntrim_precharge_top[iseff]
+ @n.xdata_driver.xgroup1.xodd.nhi_top[iseff] @n.xdata_driver.xgroup1.xodd.nhi_top[qs] @n.xdata_driver.xgroup1.xodd.nlo_top[qd] @n.xdata_driver.xgroup1.xodd.nlo_bottom[ideff]
+ @n.xdata_driver.xgroup1.xodd.nlo_bottom[qs] @n.xdata_driver.xgroup1.xodd.nhi_bottom[ideff] @n.xdata_driver.xgroup1.xodd.nhi_bottom[qd] @n.xdata_driver.xgroup1.xodd.nprecharge_bottom[ideff]
+ @n.xdata_driver.xgroup1.xodd.nprecharge_bottom[qd] @n.xdata_driver.xgroup1.xodd.ntrim_bottom[qd]

* Runs: as drawn, with 5 fF a segment on every top plate, with the thresholds of the
* bottom plate's two off switches 0.1 V higher, and with the zero's top switch 0.1 V
* higher as well, which brings the zero's line charge back to the one's. delvtrand =
* -0.1 raises a threshold by 0.1 V.
set run = 0
foreach case base top leak balanced
  if $run = 1
    alter ctop3_even 20f
    alter ctop3_odd 20f
    alter ctop2_even 10f
    alter ctop2_odd 10f
    alter ctop1_even 5f
    alter ctop1_odd 5f
    alter ctop0_even 5f
    alter ctop0_odd 5f
  end
  if $run = 2
    alter ctop3_even 0
    alter ctop3_odd 0
    alter ctop2_even 0
    alter ctop2_odd 0
    alter ctop1_even 0
    alter ctop1_odd 0
    alter ctop0_even 0
    alter ctop0_odd 0
    alter @n.xdata_driver.xgroup3.xeven.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup3.xeven.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup3.xodd.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup3.xodd.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xeven.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xeven.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xodd.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xodd.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xeven.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xeven.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xodd.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xodd.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xeven.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xeven.nprecharge_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xodd.nhi_bottom[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xodd.nprecharge_bottom[delvtrand] = -0.1
  end
  if $run = 3
    alter @n.xdata_driver.xgroup3.xeven.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup3.xodd.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xeven.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup2.xodd.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xeven.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup1.xodd.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xeven.nlo_top[delvtrand] = -0.1
    alter @n.xdata_driver.xgroup0.xodd.nlo_top[delvtrand] = -0.1
  end
  tran 1p 18.2n
  write tx_charge_{$case}.raw i(vdd_driver) i(vdd_data) v(near)

  * Charges of one segment, cumulative on a 1 ps grid. The leak is what the bottom
  * plate draws from ground through Nhi_bottom and Nprecharge_bottom while their gates
  * are low. The plate charges are those of the switches' terminals on each plate,
  * with the sign-off shunt of 0.15 fF.
  linearize
  let half = 0.35
  let refill_e = integ(@n.xdata_driver.xgroup1.xeven.nprecharge_top[iseff] + @n.xdata_driver.xgroup1.xeven.ntrim_precharge_top[iseff])
  let line_e = integ(@n.xdata_driver.xgroup1.xeven.nhi_top[iseff] + @n.xdata_driver.xgroup1.xeven.nlo_bottom[ideff])
  let leak_e = integ(-@n.xdata_driver.xgroup1.xeven.nhi_bottom[ideff] * (v(xdata_driver.xgroup1.xeven.hi) lt half) - @n.xdata_driver.xgroup1.xeven.nprecharge_bottom[ideff] * (v(xdata_driver.xgroup1.xeven.precharge) lt half))
  let top_charge_e = @n.xdata_driver.xgroup1.xeven.nprecharge_top[qd] + @n.xdata_driver.xgroup1.xeven.nhi_top[qs] + @n.xdata_driver.xgroup1.xeven.nlo_top[qd] + 0.15e-15 * v(xdata_driver.xgroup1.xeven.top)
  let bottom_charge_e = @n.xdata_driver.xgroup1.xeven.nhi_bottom[qd] + @n.xdata_driver.xgroup1.xeven.nlo_bottom[qs] + @n.xdata_driver.xgroup1.xeven.nprecharge_bottom[qd] + @n.xdata_driver.xgroup1.xeven.ntrim_bottom[qd] + 0.15e-15 * v(xdata_driver.xgroup1.xeven.bottom)
  let top_e = v(xdata_driver.xgroup1.xeven.top)
  let bottom_e = v(xdata_driver.xgroup1.xeven.bottom)
  let refill_o = integ(@n.xdata_driver.xgroup1.xodd.nprecharge_top[iseff] + @n.xdata_driver.xgroup1.xodd.ntrim_precharge_top[iseff])
  let line_o = integ(@n.xdata_driver.xgroup1.xodd.nhi_top[iseff] + @n.xdata_driver.xgroup1.xodd.nlo_bottom[ideff])
  let leak_o = integ(-@n.xdata_driver.xgroup1.xodd.nhi_bottom[ideff] * (v(xdata_driver.xgroup1.xodd.hi) lt half) - @n.xdata_driver.xgroup1.xodd.nprecharge_bottom[ideff] * (v(xdata_driver.xgroup1.xodd.precharge) lt half))
  let top_charge_o = @n.xdata_driver.xgroup1.xodd.nprecharge_top[qd] + @n.xdata_driver.xgroup1.xodd.nhi_top[qs] + @n.xdata_driver.xgroup1.xodd.nlo_top[qd] + 0.15e-15 * v(xdata_driver.xgroup1.xodd.top)
  let bottom_charge_o = @n.xdata_driver.xgroup1.xodd.nhi_bottom[qd] + @n.xdata_driver.xgroup1.xodd.nlo_bottom[qs] + @n.xdata_driver.xgroup1.xodd.nprecharge_bottom[qd] + @n.xdata_driver.xgroup1.xodd.ntrim_bottom[qd] + 0.15e-15 * v(xdata_driver.xgroup1.xodd.bottom)
  let top_o = v(xdata_driver.xgroup1.xodd.top)
  let bottom_o = v(xdata_driver.xgroup1.xodd.bottom)

  * Bit j leaves on the bench clock edge at 2.0275 ns + j UI. Its capacitor drives from
  * about 0.6 UI after that edge and is refilled in the next UI, so its cycle is taken
  * from 0.55 to 2.55 UI after the edge, and the plates are read at the end of the
  * drive, 1.55 UI after it. The bit is read from the near end mid-UI, 1.15 UI after it.
  let ui = 83.3333e-12
  let ones = 0
  let zeros = 0
  let sum = vector(16) * 0
  let j = 0
  while j < 192
    let edge = 2.0275e-9 + j * ui
    let first = floor((edge + 0.55 * ui) / 1e-12 + 0.5)
    let middle = floor((edge + 1.55 * ui) / 1e-12 + 0.5)
    let last = floor((edge + 2.55 * ui) / 1e-12 + 0.5)
    if first ge 3000 & last le 17500
      let sent = v(near)[floor((edge + 1.15 * ui) / 1e-12 + 0.5)] gt 0
      if j - 2 * floor(j / 2) = 0
        let refill = refill_e[last] - refill_e[first]
        let line = line_e[last] - line_e[first]
        let leak = leak_e[last] - leak_e[first]
        let top_parasitic = top_charge_e[first] - top_charge_e[middle]
        let bottom_parasitic = bottom_charge_e[first] - bottom_charge_e[middle]
        let top_end = top_e[middle]
        let bottom_end = bottom_e[middle]
        let bottom_low = vecmin(bottom_e[first, middle])
      else
        let refill = refill_o[last] - refill_o[first]
        let line = line_o[last] - line_o[first]
        let leak = leak_o[last] - leak_o[first]
        let top_parasitic = top_charge_o[first] - top_charge_o[middle]
        let bottom_parasitic = bottom_charge_o[first] - bottom_charge_o[middle]
        let top_end = top_o[middle]
        let bottom_end = bottom_o[middle]
        let bottom_low = vecmin(bottom_o[first, middle])
      end
      let offset = 8 * (1 - sent)
      let sum[offset] = sum[offset] + refill
      let sum[offset + 1] = sum[offset + 1] + line
      let sum[offset + 2] = sum[offset + 2] + leak
      let sum[offset + 3] = sum[offset + 3] + top_parasitic
      let sum[offset + 4] = sum[offset + 4] + bottom_parasitic
      let sum[offset + 5] = sum[offset + 5] + top_end
      let sum[offset + 6] = sum[offset + 6] + bottom_end
      let sum[offset + 7] = sum[offset + 7] + bottom_low
      let ones = ones + sent
      let zeros = zeros + 1 - sent
    end
    let j = j + 1
  end

  * fC and mV a bit, one segment
  let bits_one_$case = ones
  let bits_zero_$case = zeros
  let refill_one_fc_$case = sum[0] / ones * 1e15
  let line_one_fc_$case = sum[1] / ones * 1e15
  let leak_one_fc_$case = sum[2] / ones * 1e15
  let top_parasitic_one_fc_$case = sum[3] / ones * 1e15
  let bottom_parasitic_one_fc_$case = sum[4] / ones * 1e15
  let top_end_one_mv_$case = sum[5] / ones * 1e3
  let bottom_end_one_mv_$case = sum[6] / ones * 1e3
  let bottom_low_one_mv_$case = sum[7] / ones * 1e3
  let refill_zero_fc_$case = sum[8] / zeros * 1e15
  let line_zero_fc_$case = sum[9] / zeros * 1e15
  let leak_zero_fc_$case = sum[10] / zeros * 1e15
  let top_parasitic_zero_fc_$case = sum[11] / zeros * 1e15
  let bottom_parasitic_zero_fc_$case = sum[12] / zeros * 1e15
  let top_end_zero_mv_$case = sum[13] / zeros * 1e3
  let bottom_end_zero_mv_$case = sum[14] / zeros * 1e3
  let bottom_low_zero_mv_$case = sum[15] / zeros * 1e3
  print bits_one_$case bits_zero_$case
  print refill_one_fc_$case line_one_fc_$case leak_one_fc_$case top_parasitic_one_fc_$case bottom_parasitic_one_fc_$case
  print refill_zero_fc_$case line_zero_fc_$case leak_zero_fc_$case top_parasitic_zero_fc_$case bottom_parasitic_zero_fc_$case
  print top_end_one_mv_$case bottom_end_one_mv_$case bottom_low_one_mv_$case
  print top_end_zero_mv_$case bottom_end_zero_mv_$case bottom_low_zero_mv_$case

  let next = $run + 1
  set run = "$&next"
end
.endc
.end
