* slicer trim step: threshold at full scale either way, chain without mismatch
.include slicer_netlist.spice
.include slicer_chain.sp
.csparam vdd_level = {vdd}

.control
set num_threads=1

* A run ends at the decision, read at 160 ps or once the outputs are within 10 % of the
* rails, with the conditions set after point 100, as in the mismatch deck (bench/slicer.sp).
let high_limit = 0.9*vdd_level
let low_limit = 0.1*vdd_level

* The first run, at level 0, gives the quiet line's pad level for both thresholds.
* The span is +-0.5 V in 9 steps, because with the lowest resistors at ss the front end
* loses 4 dB and full scale at the pad lies beyond +-0.3 V.
let span = 0.5
let steps = 9
let code = 63
while code ge -63
  let sign_bit = code lt 0
  alter vtrim6 dc = sign_bit*vdd_level
  let rest = abs(code)
  let bit_index = 5
  while bit_index ge 0
    let bit = floor(rest/2^bit_index)
    alter vtrim$&bit_index dc = bit*vdd_level
    let rest = rest - bit*2^bit_index
    let bit_index = bit_index - 1
  end

  let low_level = -span
  let high_level = span
  let step = 0
  while step lt steps
    let level = (low_level + high_level)/2
    alter vsource dc = level
    stop after 100
    tran 1p 1.6200e-10
    delete all
    let last = length(time) - 1
    if (v(even_p)[last] lt low_limit) & (v(even_n)[last] lt low_limit)
      stop when v(even_p) gt $&high_limit when v(even_n) lt $&low_limit
      stop when v(even_n) gt $&high_limit when v(even_p) lt $&low_limit
    end
    resume
    delete all
    let last = length(time) - 1
    if time[last] lt 1.6000e-10
      let decision = v(even_p)[last] gt v(even_n)[last]
    else
      meas tran high1 find v(even_p) at=1.6000e-10
      meas tran low1 find v(even_n) at=1.6000e-10
      let decision = high1 gt low1
    end
    set decision_text = "$&decision"
    if (code gt 0) & (step eq 0)
      let pad_now = v(pad)[0]
      set quiet_pad_text = "$&pad_now"
    end
    setplot const
    destroy all
    let decision = $decision_text
    if decision gt 0
      let high_level = level
    else
      let low_level = level
    end
    let step = step + 1
  end
  let pinned = (low_level eq -span) + (high_level eq span)

  let level = (low_level + high_level)/2
  alter vsource dc = level
  op
  let pad_now = v(pad)
  set pad_text = "$&pad_now"
  setplot const
  destroy all
  alter vsource dc = 0
  let threshold_mv = 1000*($pad_text - $quiet_pad_text)

  if code gt 0
    let top_mv = threshold_mv
    let top_mv_pinned = pinned
  else
    let bottom_mv = threshold_mv
    let bottom_mv_pinned = pinned
  end
  let code = code - 126
end

let lsb_mv = (top_mv - bottom_mv)/126
print top_mv_pinned bottom_mv_pinned
print top_mv bottom_mv lsb_mv
rusage totiter
.endc
.end
