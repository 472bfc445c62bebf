* Clock path delay from the restore input to the slicer clocks over the interpolator codes

* corner header and cells, then the restore's self-bias, both written by delay.sh
.param cm=0.5 amp=0.05
.include delay_cells.inc
.include delay_bias.inc
.csparam vdd_level={vdd}
.option klu

vdd vdd 0 {vdd}
vline line 0 {vdd}

* forwarded clock at the termination output, +-100 mV differential, 15 ps edges
* The waveform starts at mid-swing on a rising edge, so the coupling capacitors
* begin at their mean and input edges cross at 0, T, 2T and so on.
vsp src_p 0 pwl(0 {cm} 7.5p {cm+amp} 75.833p {cm+amp} 90.833p {cm-amp} 159.167p {cm-amp} 166.667p {cm}) r=0
vsn src_n 0 pwl(0 {cm} 7.5p {cm-amp} 75.833p {cm-amp} 90.833p {cm+amp} 159.167p {cm+amp} 166.667p {cm}) r=0
rsp src_p in_p 50
rsn src_n in_n 50

* restore and trunk, this wire's buffer and the fifteen other wires' buffers
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore
xbuffer trunk wire_clock vdd 0 rx_clock_buffer
xshares trunk shares vdd 0 rx_clock_buffer units=15
* clock lane dividers on the complement
cdivider trunk_b 0 {2f*cscale}

* coarse line and both interpolators, on their own supply
xline wire_clock tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 line 0 rx_delay_coarse
xeven tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ even6 even5 even4 even3 even2 even1 even0 clock_even clock_even_b line 0 rx_interpolator
xodd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ odd6 odd5 odd4 odd3 odd2 odd1 odd0 clock_odd clock_odd_b line 0 rx_interpolator

* slicer, divider and demultiplexer gates on the interpolator outputs
cslicer_even clock_even 0 {3f*cscale}
cother_even clock_even_b 0 {2f*cscale}
cslicer_odd clock_odd 0 {3f*cscale}
cother_odd clock_odd_b 0 {2f*cscale}

* code ties, set for each run
veven6 even6 0 dc 0
veven5 even5 0 dc 0
veven4 even4 0 dc 0
veven3 even3 0 dc 0
veven2 even2 0 dc 0
veven1 even1 0 dc 0
veven0 even0 0 dc 0
vodd6 odd6 0 dc 0
vodd5 odd5 0 dc 0
vodd4 odd4 0 dc 0
vodd3 odd3 0 dc 0
vodd2 odd2 0 dc 0
vodd1 odd1 0 dc 0
vodd0 odd0 0 dc 0

* Each run starts from these initial conditions, not from an operating point,
* because every inverter chain sits at mid-rail at DC and Newton stalls there.
.ic v(in_p)=0.5 v(in_n)=0.5 v(xrestore.gp)={restore_bias}
+ v(xrestore.ap)={restore_bias} v(xrestore.an)={restore_bias}

.control
set num_threads=1
let period = 166.667e-12
let middle = vdd_level/2
set middle = "$&middle"
let pair = 0
let bit = 0
let level = 0
let tries = 0
let start_even = 0
let start_odd = 0
let stop_at = 700e-12

* Each run times two neighbouring codes from a cold start: the even clock at
* code 2n and the odd clock at code 2n + 1. Both interpolators are the same cell
* on the same taps with the same loads, and neighbouring codes keep the run as
* short as its later edge allows.
while pair < 64
  let bit = 0
  while bit < 7
    set bit = "$&bit"
    let level = vdd_level * (floor(2*pair/2^bit) % 2)
    set level = "$&level"
    alter veven$bit dc = $level
    let level = vdd_level * (floor((2*pair + 1)/2^bit) % 2)
    set level = "$&level"
    alter vodd$bit dc = $level
    let bit = bit + 1
  end
  set pair = "$&pair"

  * The run stops just past the expected edges. A run that stops short is
  * repeated 40 ps longer, since a resumed run takes other time steps.
  let tries = 0
  while tries < 10
    set stop_at = "$&stop_at"
    stop when time > $stop_at
    tran 1p 1.5n 0 2p uic
    delete all

    * Every code is timed on the response to the input edge at T, in a window
    * that opens 20 ps before the edge of the code two below, so the response to
    * the edge at 0 never counts. The first windows open 20 ps before the settled
    * edge at code 0 from the input edge at 2T.
    if pair = 0
      meas tran trunk_edge when v(trunk)=$middle rise=1 td=333.333p
      set edge = "$&trunk_edge"
      meas tran wire_edge when v(wire_clock)=$middle rise=1 td=$edge
      set edge = "$&wire_edge"
      meas tran tap_edge when v(tap0)=$middle rise=1 td=$edge
      set edge = "$&tap_edge"
      meas tran out_edge when v(clock_even)=$middle rise=1 td=$edge
      let start_even = out_edge - period - 20e-12
      let start_odd = start_even
    end

    let even_seen = vecmax(v(clock_even)*(time gt start_even))
    let odd_seen = vecmax(v(clock_odd)*(time gt start_odd))
    if even_seen > middle
      if odd_seen > middle
        break
      end
    end
    set stop_at = "$&stop_at"
    destroy all
    let stop_at = $stop_at + 40e-12
    let tries = tries + 1
  end
  if tries >= 10
    echo "delay: the edges of pair $pair failed to appear"
  end

  * insertion and supply currents at code 0
  if pair = 0
    meas tran line_current avg i(vline) from=333.333p to=500p
    meas tran trunk_current avg i(vdd) from=333.333p to=500p
    let insertion = (out_edge - 333.333e-12)*1e12
    let line_power = -line_current*vdd_level*1e6
    let trunk_power = -trunk_current*vdd_level*1e6
    set insertion = "$&insertion"
    set line_power = "$&line_power"
    set trunk_power = "$&trunk_power"
    echo "insertion $insertion"
    echo "line_power $line_power"
    echo "trunk_power $trunk_power"
  end

  set start = "$&start_even"
  meas tran even_edge when v(clock_even)=$middle rise=1 td=$start
  set start = "$&start_odd"
  meas tran odd_edge when v(clock_odd)=$middle rise=1 td=$start
  let code = 2*pair
  let delay = (even_edge - period)*1e12
  echo "result $&code $&delay"
  let code = 2*pair + 1
  let delay = (odd_edge - period)*1e12
  echo "result $&code $&delay"

  * Loop vectors live in the constant plot, so they are only set while no
  * simulation plot is current.
  set even_edge = "$&even_edge"
  set odd_edge = "$&odd_edge"
  destroy all
  let start_even = $even_edge - 20e-12
  let start_odd = $odd_edge - 20e-12
  let stop_at = $odd_edge + 8e-12
  let pair = pair + 1
end
.endc
.end
