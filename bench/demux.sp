* Demultiplexer bench: one wire's slicers, latches, dividers and demultiplexers at 12 Gb/s
.param unit=83.3333p period=166.667p
.param lead=30p delta=0
.param common=0.5 swing=0.05

* supply and reset ramp up from zero
* The run starts with uic, because Newton finds no operating point for the flops and
* latches with some data levels at the slicer inputs.
vdd vdd 0 pwl(0 0 100p {vdd})

* slicer inputs
* PRBS7 stands in for the CTLE outputs, +-50 mV a side about 0.5 V through the CTLE's
* 680 ohm loads and its 20 um output wires. Bit k is sent from 200 ps + k UI.
vbit bit 0 pwl(
+ 0p 1 440p 1 460p -1 523.3p -1 543.3p 1 773.3p 1 793.3p -1 940p -1 960p 1 1106.7p 1 1126.7p
+ -1 1273.3p -1 1293.3p 1 1356.7p 1 1376.7p -1 1440p -1 1460p 1 1523.3p 1 1543.3p -1 1606.7p
+ -1 1626.7p 1 1690p 1 1710p -1 1773.3p -1 1793.3p 1 2356.7p 1 2376.7p -1 2856.7p -1 2876.7p
+ 1 2940p 1 2960p -1 3356.7p -1 3376.7p 1 3523.3p 1 3543.3p -1 3856.7p -1 3876.7p 1 3940p 1
+ 3960p -1 4023.3p -1 4043.3p 1 4106.7p 1 4126.7p -1 4356.7p -1 4376.7p 1 4690p 1 4710p -1
+ 4856.7p -1 4876.7p 1 4940p 1 4960p -1 5190p -1 5210p 1 5273.3p 1 5293.3p -1 5356.7p -1
+ 5376.7p 1 5523.3p 1 5543.3p -1 5690p -1 5710p 1 5940p 1 5960p -1 6023.3p -1 6043.3p 1
+ 6106.7p 1 6126.7p -1 6190p -1 6210p 1 6273.3p 1 6293.3p -1 6440p -1 6460p 1)
bdata_p data_p 0 v = {common} + {swing}*v(bit)
bdata_n data_n 0 v = {common} - {swing}*v(bit)
rdata_p data_p ctle_p {680*rscale}
rdata_n data_n ctle_n {680*rscale}
cwire_p ctle_p 0 {4f*wire_x}
cwire_n ctle_n 0 {4f*wire_x}

* interpolator outputs
* Each interpolator is stood in for by a copy of its output drivers, whose mixing node is
* fed through 1 kohm with 30 ps edges. The even clock rises at the centre of the even bits
* and the odd clock lags it by half a period plus delta.
.subckt driver a y vdd vss nfin=2
Nn y a vss vss nmos_slvt l=20n nfin=nfin
Np y a vdd vdd pmos_slvt l=20n nfin=nfin
.ends
vmix_even mix_even_source 0 pulse(0 {vdd} {period + unit/2 + 200p - lead - period} 30p 30p {period/2 - 30p} {period})
vmix_odd mix_odd_source 0 pulse(0 {vdd} {period + unit/2 + 200p - lead - period + delta} 30p 30p {period/2 - 30p} {period})
rmix_even mix_even_source mix_even 1k
rmix_odd mix_odd_source mix_odd 1k
cmix_even mix_even 0 {3f*cscale}
cmix_odd mix_odd 0 {3f*cscale}
xdrive_even mix_even drive_even_b vdd 0 driver nfin=2
xclock_even drive_even_b clock_even vdd 0 driver nfin=4
Npass_even mix_even vdd pass_even 0 nmos_slvt l=20n nfin=2
Nppass_even mix_even 0 pass_even vdd pmos_slvt l=20n nfin=2
xclock_even_b pass_even clock_even_b vdd 0 driver nfin=4
xdrive_odd mix_odd drive_odd_b vdd 0 driver nfin=2
xclock_odd drive_odd_b clock_odd vdd 0 driver nfin=4
Npass_odd mix_odd vdd pass_odd 0 nmos_slvt l=20n nfin=2
Nppass_odd mix_odd 0 pass_odd vdd pmos_slvt l=20n nfin=2
xclock_odd_b pass_odd clock_odd_b vdd 0 driver nfin=4

* receiver reset, released between even clock edges
vreset reset 0 pwl(0 0 100p {vdd} 0.5n {vdd} 0.515n 0)

* slicers and latches, trims at 0
xslicer_even ctle_p ctle_n clock_even 0 0 0 0 0 0 0 decision_even_p decision_even_n vdd 0 rx_slicer
xslicer_odd ctle_p ctle_n clock_odd_b 0 0 0 0 0 0 0 decision_odd_p decision_odd_n vdd 0 rx_slicer
xlatch_even decision_even_p decision_even_n bit_even bit_even_b vdd 0 rx_sr_latch
xlatch_odd decision_odd_p decision_odd_n bit_odd bit_odd_b vdd 0 rx_sr_latch

* wire dividers, odd handover and demultiplexers, as in the data lane
xdivide_3 clock_even clock_even_b reset clock_3 clock_3_b vdd 0 clock_divider
xdivide_1p5 clock_3 clock_3_b reset wire_clock wire_clock_b vdd 0 clock_divider
xcapture_odd_b clock_odd capture_odd_b vdd 0 rx_demux_clock_inv
xcapture_odd capture_odd_b capture_odd vdd 0 rx_demux_clock_inv
xcapture bit_odd capture_odd capture_odd_b bit_odd_captured vdd 0 rx_demux_dff
xdemux_even bit_even clock_even clock_3 wire_clock even3 even2 even1 even0 vdd 0 rx_demux
xdemux_odd bit_odd_captured clock_even clock_3 wire_clock odd3 odd2 odd1 odd0 vdd 0 rx_demux

* word logic inputs
cout_even0 even0 0 {0.6f*cscale}
cout_even1 even1 0 {0.6f*cscale}
cout_even2 even2 0 {0.6f*cscale}
cout_even3 even3 0 {0.6f*cscale}
cout_odd0 odd0 0 {0.6f*cscale}
cout_odd1 odd1 0 {0.6f*cscale}
cout_odd2 odd2 0 {0.6f*cscale}
cout_odd3 odd3 0 {0.6f*cscale}
cwire_clock wire_clock 0 {0.6f*cscale}

.option klu method=gear

.control
set num_threads=1
compose sent values
+ 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1
+ 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1

* timing stages: data net, local clock phase that closes the flop, its edge, its period
set stage_setup_names = ( odd_capture_setup_ps even_retime_setup_ps odd_retime_setup_ps
+ even_early_setup_ps odd_early_setup_ps even_late_setup_ps odd_late_setup_ps
+ even_align_setup_ps odd_align_setup_ps even_first_setup_ps odd_first_setup_ps
+ even_second_setup_ps odd_second_setup_ps even_out0_setup_ps odd_out0_setup_ps
+ even_out1_setup_ps odd_out1_setup_ps even_out2_setup_ps odd_out2_setup_ps
+ even_out3_setup_ps odd_out3_setup_ps )
set stage_hold_names = ( odd_capture_hold_ps even_retime_hold_ps odd_retime_hold_ps
+ even_early_hold_ps odd_early_hold_ps even_late_hold_ps odd_late_hold_ps
+ even_align_hold_ps odd_align_hold_ps even_first_hold_ps odd_first_hold_ps
+ even_second_hold_ps odd_second_hold_ps even_out0_hold_ps odd_out0_hold_ps
+ even_out1_hold_ps odd_out1_hold_ps even_out2_hold_ps odd_out2_hold_ps even_out3_hold_ps
+ odd_out3_hold_ps )
set stage_data = ( bit_odd bit_even bit_odd_captured xdemux_even.bit xdemux_odd.bit xdemux_even.bit xdemux_odd.bit
+ xdemux_even.early xdemux_odd.early xdemux_even.early_aligned xdemux_odd.early_aligned xdemux_even.late xdemux_odd.late
+ xdemux_even.first xdemux_odd.first xdemux_even.second xdemux_odd.second
+ xdemux_even.early_aligned xdemux_odd.early_aligned xdemux_even.late xdemux_odd.late )
set stage_clock = ( capture_odd xdemux_even.c6 xdemux_odd.c6 xdemux_even.c3 xdemux_odd.c3 xdemux_even.c3 xdemux_odd.c3
+ xdemux_even.c3 xdemux_odd.c3 xdemux_even.c1p5 xdemux_odd.c1p5 xdemux_even.c1p5 xdemux_odd.c1p5
+ xdemux_even.c1p5 xdemux_odd.c1p5 xdemux_even.c1p5 xdemux_odd.c1p5
+ xdemux_even.c1p5 xdemux_odd.c1p5 xdemux_even.c1p5 xdemux_odd.c1p5 )
set stage_edge = ( rise fall fall rise rise fall fall fall fall rise rise rise rise fall fall fall fall fall fall fall fall )
set stage_period = ( 166.667e-12 166.667e-12 166.667e-12 333.333e-12 333.333e-12 333.333e-12 333.333e-12
+ 333.333e-12 333.333e-12 666.667e-12 666.667e-12 666.667e-12 666.667e-12
+ 666.667e-12 666.667e-12 666.667e-12 666.667e-12 666.667e-12 666.667e-12 666.667e-12 666.667e-12 )
let stage_count = 21
let stage_setup = vector(21)*0 + 1
let stage_hold = vector(21)*0 + 1

* window and words
let stop_time = 6.4e-9
let margin_from = 1.5e-9
let word_from = 2.0e-9
let word_count = 6
let bit_count = 8*word_count
let latency_max = 80 - bit_count
let errors = 0
let bits = 0
let failures = 0

* odd clock offsets, 0.3 UI either side
foreach offset -25e-12 25e-12
  alterparam delta = $offset
  reset
  * The largest step is 2 ps, which moves the margins by at most 0.5 ps from a 1 ps step and
  * saves a third of the CPU. The slicer inputs sit 50 mV a side from the common mode, so the
  * thresholds do not need the 1 ps step of the trim benches.
  tran 0.5p 6.4n 0 2p uic
  let half = v(vdd)[length(time)-1]/2

  * even sampling phase, from the centre of bit 2k
  let phase = -1
  meas tran phase when v(clock_even)=$&half rise=1 td=$&margin_from > /dev/null
  if phase eq -1
    let failures = failures + 1
  end
  let even_phase = phase - 241.667e-12 - floor((phase - 241.667e-12)/166.667e-12 + 0.5)*166.667e-12

  * setup and hold at every stage
  let stage = 0
  while stage lt stage_count
    let index = stage + 1
    set data = $stage_data[$&index]
    set clock = $stage_clock[$&index]
    set edge = $stage_edge[$&index]
    set clock_period = $stage_period[$&index]
    let level = v($data) gt half
    let points = length(level)
    let window = (time gt margin_from) * (time lt stop_time - $clock_period - 50e-12)
    let changes = abs(level[1,points-1] - level[0,points-2]) * window[1,points-1]
    let change_count = mean(changes)*length(changes)
    if change_count lt 1
      echo $data has no transition
      let failures = failures + 1
    end
    let change = 1
    while change le change_count
      let change_time = -1
      let edge_time = -1
      meas tran change_time when v($data)=$&half cross=$&change td=$&margin_from > /dev/null
      if change_time gt 0
        meas tran edge_time when v($clock)=$&half $edge=1 td=$&change_time > /dev/null
      end
      if edge_time eq -1
        echo no $clock edge after a transition of $data
        let failures = failures + 1
      else
        let setup = edge_time - change_time
        let hold = change_time - edge_time + $clock_period
        if setup lt stage_setup[stage]
          let stage_setup[stage] = setup
        end
        if hold lt stage_hold[stage]
          let stage_hold[stage] = hold
        end
      end
      let change = change + 1
    end
    let stage = stage + 1
  end

  * words on the rising edge of the wire clock, odd bit first in each pair
  let received = vector(bit_count)*0
  let word = 0
  while word lt word_count
    let word_time = -1
    let word_edge = word + 1
    meas tran word_time when v(wire_clock)=$&half rise=$&word_edge td=$&word_from > /dev/null
    if word_time eq -1
      let failures = failures + 1
    end
    let slot = 0
    while slot lt 4
      let odd_value = -1
      let even_value = -1
      meas tran odd_value find v(odd$&slot) at=$&word_time > /dev/null
      meas tran even_value find v(even$&slot) at=$&word_time > /dev/null
      if odd_value eq -1
        let failures = failures + 1
      end
      if even_value eq -1
        let failures = failures + 1
      end
      let received[8*word + 2*slot] = odd_value gt half
      let received[8*word + 2*slot + 1] = even_value gt half
      let slot = slot + 1
    end
    let word = word + 1
  end

  * latency search
  let best = bit_count
  let latency = 0
  while latency le latency_max
    let sent_part = sent[latency, latency + bit_count - 1]
    let mismatches = mean(abs(received - sent_part))*bit_count
    if mismatches lt best
      let best = mismatches
    end
    let latency = latency + 1
  end
  let errors = errors + best
  let bits = bits + bit_count
  echo odd clock offset $offset s: even clock $&even_phase s after the bit centre, $&best errors
end

* results
let even_setup_ps = 1e3
let even_hold_ps = 1e3
let odd_setup_ps = 1e3
let odd_hold_ps = 1e3
let stage = 0
while stage lt stage_count
  let index = stage + 1
  set setup_name = $stage_setup_names[$&index]
  set hold_name = $stage_hold_names[$&index]
  let setup_ps = stage_setup[stage]*1e12
  let hold_ps = stage_hold[stage]*1e12
  echo $setup_name = $&setup_ps
  echo $hold_name = $&hold_ps
  if stage - 2*floor(stage/2) eq 0
    if setup_ps lt odd_setup_ps
      let odd_setup_ps = setup_ps
    end
    if hold_ps lt odd_hold_ps
      let odd_hold_ps = hold_ps
    end
  else
    if setup_ps lt even_setup_ps
      let even_setup_ps = setup_ps
    end
    if hold_ps lt even_hold_ps
      let even_hold_ps = hold_ps
    end
  end
  let stage = stage + 1
end
let demux_setup_ps = odd_setup_ps
if even_setup_ps lt odd_setup_ps
  let demux_setup_ps = even_setup_ps
end
let demux_hold_ps = odd_hold_ps
if even_hold_ps lt odd_hold_ps
  let demux_hold_ps = even_hold_ps
end
echo odd_setup_ps = $&odd_setup_ps
echo odd_hold_ps = $&odd_hold_ps
echo even_setup_ps = $&even_setup_ps
echo even_hold_ps = $&even_hold_ps
echo demux_setup_ps = $&demux_setup_ps
echo demux_hold_ps = $&demux_hold_ps
echo demux_errors = $&errors
echo demux_bits = $&bits
echo demux_failed_measures = $&failures
.endc
.end
