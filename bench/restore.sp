* Forwarded-clock start-up and restore duty error, from the pad
.include analog/rx_clock_lane.sp
.param offset=30m

* clock timing
* The far end of the long channel at ss carries about 160 mVpp at 6 GHz, close
* to a sine, so the source's 50 ps ramps match a sine's slope at its crossings.
* It idles at its high level, so the first edge also steps the mean at the pad
* by half the swing, as a forwarded clock that starts from a held level does.
.param period=166.667p ramp=50p first=300p pad_swing=160m

vdd vdd 0 {vdd}

* forwarded clock, 50 ohm source into the pad, whose 50 ohm halves it
vclock source 0 pulse({pad_swing} {-pad_swing} {first} {ramp} {ramp} {period/2 - ramp} {period})
rclock source pad 50

* the same clock with 30 mV more at the pad, at least 25 mV at the restore input
voffset source_offset source dc {2*offset}
roffset source_offset pad_offset 50

* receiver reset, released at the first clock edge
vreset reset_source 0 pwl(0 {vdd} {first} {vdd} {first + 15p} 0)
rreset reset_source reset 100

* bias, clock lanes and this wire's clock share into its delay line
xbias bias_cg bias_tail vdd 0 rx_bias
xlane pad bias_cg reset forwarded forwarded_b word_clock vdd 0 rx_clock_lane
xoffset pad_offset bias_cg reset forwarded_offset forwarded_offset_b word_offset vdd 0 rx_clock_lane
xbuffer forwarded wire_clock vdd 0 rx_clock_buffer
xbuffer_offset forwarded_offset wire_offset vdd 0 rx_clock_buffer units=16
xline wire_clock tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd 0 rx_delay_coarse

* Gear with a 1 ps largest step, as in the lane
.options method=gear

.control
set num_threads=1
* 3 ns to start, 16 periods counted, 200 ps for the line's delay
let stop_time = 300e-12 + 25e-12 + 3e-9 + 16*166.667e-12 + 200e-12
set stop_time = "$&stop_time"
tran 0.5p $stop_time 0 1p
rusage totcputime

let failed = 0
let vdd_level = v(vdd)[0]
let half = vdd_level/2
let high = 0.8*vdd_level
let low = 0.2*vdd_level
set half = "$&half"
set high = "$&high"
set low = "$&low"
let clock_period = 166.667e-12

* first clock edge at the pad
let arrival = -1
meas tran arrival when v(pad)=0 fall=1
if arrival < 0
  echo "restore: no clock edge at the pad"
  let failed = failed + 1
end
let window_start = arrival + 3e-9
let window_end = window_start + 16*clock_period
set window_start = "$&window_start"
set window_end = "$&window_end"

* Edges
* An edge counts when the output passes 80 % of vdd rising and 20 % falling.
* The start of each output is its first edge from which every later interval
* is within a quarter period of its own period, up to the end of the run.
* Every output must hold exactly 16 clock periods of edges in the window from
* 3 ns after the first pad edge.
let latest = 0
let edges_missed = 0
let index = 0
compose periods values 1 1 4 1 1
foreach signal forwarded forwarded_b word_clock wire_clock tap8
  set index = "$&index"
  let own_period = periods[$index]*clock_period
  let expected = 16/periods[$index]
  let falling = 0
  foreach direction rise fall
    let level = high - falling*(high - low)
    set level = "$&level"

    * count the crossings first, so no measure runs past the last one
    let above = v($signal) gt $level
    let points = length(above)
    let top = points - 1
    let before = points - 2
    set top = "$&top"
    set before = "$&before"
    let steps = above[1,$top] - above[0,$before]
    let count = mean((1 - falling)*(steps gt 0.5) + falling*(steps lt -0.5))*(points - 1)

    let k = 1
    let previous = -1
    let regular_from = -1
    let in_window = 0
    while k <= count
      set k = "$&k"
      let crossing = -1
      meas tran crossing when v($signal)=$level $direction=$k
      if crossing < 0
        echo "restore: edge $k of $signal ($direction) not measured"
        let failed = failed + 1
      end
      if previous < 0
        let regular_from = crossing
      else
        let gap = crossing - previous
        if gap < 0.75*own_period
          let regular_from = crossing
        end
        if gap > 1.25*own_period
          let regular_from = crossing
        end
      end
      if crossing > window_start
        if crossing <= window_end
          let in_window = in_window + 1
        end
      end
      let previous = crossing
      let k = k + 1
    end

    * an output that stopped has not started
    if previous < window_end - 1.25*own_period
      let regular_from = stop_time
    end
    if regular_from < 0
      let regular_from = stop_time
    end
    if regular_from > latest
      let latest = regular_from
    end
    let edges_missed = edges_missed + abs(expected - in_window)
    let start = (regular_from - arrival)*1e9
    echo "restore: $signal $direction starts $&start ns, $&in_window of $&expected edges in the window"
    let falling = 1
  end
  let index = index + 1
end
let start_ns = (latest - arrival)*1e9

* Duty error
* |high time - low time| / 2 at vdd/2, over the last four periods of the window
let duty_from = window_end - 5*clock_period
set duty_from = "$&duty_from"
foreach signal forwarded forwarded_offset
  let high_time = 0
  let low_time = 0
  let rise_edge = -1
  meas tran rise_edge when v($signal)=$half rise=1 td=$duty_from
  if rise_edge < 0
    echo "restore: no rising edge on $signal for the duty error"
    let failed = failed + 1
  end
  let k = 0
  while k < 4
    set edge = "$&rise_edge"
    let fall_edge = -1
    meas tran fall_edge when v($signal)=$half fall=1 td=$edge
    set edge = "$&fall_edge"
    let next_edge = -1
    meas tran next_edge when v($signal)=$half rise=1 td=$edge
    if fall_edge < rise_edge
      let failed = failed + 1
    end
    if next_edge < fall_edge
      let failed = failed + 1
    end
    let high_time = high_time + fall_edge - rise_edge
    let low_time = low_time + next_edge - fall_edge
    let rise_edge = next_edge
    let k = k + 1
  end
  let duty_$signal = abs(high_time - low_time)/2/4*1e12
end
let duty_error_ps = duty_forwarded
let duty_error_offset_ps = duty_forwarded_offset

* the offset as it reaches the restore input
let input_difference = v(xoffset.termination) - v(xlane.termination)
let input_offset = -1
meas tran input_offset avg input_difference from=$duty_from to=$window_end
let input_offset_mv = input_offset*1e3

* Any measure that failed voids every figure.
if failed > 0
  echo "restore: $&failed measures failed, figures set to 999"
  let start_ns = 999
  let edges_missed = 999
  let duty_error_ps = 999
  let duty_error_offset_ps = 999
  let input_offset_mv = 999
end
print start_ns
print edges_missed
print duty_error_ps
print duty_error_offset_ps
print input_offset_mv
.endc
.end
