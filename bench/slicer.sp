* slicer offset of one mismatch sample: trim search, then the threshold at the trim code and at code 0
.include slicer_netlist.spice
.include slicer_chain.sp
.include slicer_sample.spice
.csparam vdd_level = {vdd}

.control
set num_threads=1

* Every decision is a transient from the operating point, read 160 ps into its period.
* A run ends early once one output is within 10 % of vdd and the other within 10 % of
* ground, since the latch then holds its decision until the clock falls. Those conditions
* are set only at a stop on a point count (point 100 near 87 ps, 270 near 248 ps and 450
* near 417 ps) that finds both outputs low in precharge, because the latch state of the
* operating point resolves in the first 40 ps. A stop on time would add a breakpoint and
* move the decision's time points.
let high_limit = 0.9*vdd_level
let low_limit = 0.1*vdd_level

* trim search as the logic runs it, input at 0: the sign at code 0, then six magnitude bits
* Each trial takes the majority of three decisions, which needs the third only when the
* first two differ, as the logic takes the majority of 31. The first decision of the
* trial at code 0 is also the first step of the threshold at code 0, and that of the last
* trial kept is the first step of the threshold at the trim code. The sign trial is the
* one with weight 64, where polarity 0 gives code 0. Its operating point also gives the
* quiet line's pad level, which the trim code does not move.
alter vsource dc = 0
let polarity = 0
let magnitude = 0
let weight = 64
while weight ge 1
  let code = polarity*(magnitude + weight)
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

  stop after 270
  tran 1p 3.2867e-10
  delete all
  let last = length(time) - 1
  if (v(even_p)[last] lt low_limit) & (v(even_n)[last] lt low_limit)
    stop when v(even_p) gt $&high_limit when v(even_n) lt $&low_limit
    stop when v(even_n) gt $&high_limit when v(even_p) lt $&low_limit
  end
  resume
  delete all
  meas tran high1 find v(even_p) at=1.6000e-10
  meas tran low1 find v(even_n) at=1.6000e-10
  let first = high1 gt low1
  let last = length(time) - 1
  if time[last] lt 3.2667e-10
    let second = v(even_p)[last] gt v(even_n)[last]
  else
    meas tran high2 find v(even_p) at=3.2667e-10
    meas tran low2 find v(even_n) at=3.2667e-10
    let second = high2 gt low2
  end
  set first_text = "$&first"
  set second_text = "$&second"
  if polarity eq 0
    let pad_now = v(pad)[0]
    set quiet_pad_text = "$&pad_now"
  end
  setplot const
  destroy all
  let first = $first_text
  let decision = $second_text

  if first ne decision
    stop after 450
    tran 1p 4.9533e-10
    delete all
    let last = length(time) - 1
    if (v(even_p)[last] lt low_limit) & (v(even_n)[last] lt low_limit)
      stop when v(even_p) gt $&high_limit when v(even_n) lt $&low_limit
      stop when v(even_n) gt $&high_limit when v(even_p) lt $&low_limit
    end
    resume
    delete all
    meas tran high1 find v(even_p) at=1.6000e-10
    meas tran low1 find v(even_n) at=1.6000e-10
    meas tran high2 find v(even_p) at=3.2667e-10
    meas tran low2 find v(even_n) at=3.2667e-10
    let votes = (high1 gt low1) + (high2 gt low2)
    let last = length(time) - 1
    if time[last] lt 4.9333e-10
      let votes = votes + (v(even_p)[last] gt v(even_n)[last])
    else
      meas tran high3 find v(even_p) at=4.9333e-10
      meas tran low3 find v(even_n) at=4.9333e-10
      let votes = votes + (high3 gt low3)
    end
    set votes_text = "$&votes"
    setplot const
    destroy all
    let decision = $votes_text ge 2
  end

  if polarity eq 0
    let polarity = 2*decision - 1
    let zero_code_first = first
    let trim_code_first = first
  else
    if decision eq (polarity gt 0)
      let magnitude = magnitude + weight
      let trim_code_first = first
    end
  end
  let weight = floor(weight/2)
end
let trim_code = polarity*magnitude

* thresholds on the source level: the residual at the trim code over +-32 mV in 7 steps,
* the raw offset at code 0 over +-0.2 V in 8 steps, each bisected with one decision a
* step, as the transient is free of noise, and referred to the pad against the quiet line
let pass = 0
while pass lt 2
  if pass eq 0
    let code = trim_code
    let span = 0.032
    let steps = 7
    let first = trim_code_first
  else
    let code = 0
    let span = 0.2
    let steps = 8
    let first = zero_code_first
  end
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
    if step eq 0
      let decision = first
    else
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
      setplot const
      destroy all
      let decision = $decision_text
    end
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

  if pass eq 0
    let residual_mv = threshold_mv
    let residual_mv_pinned = pinned
  else
    let raw_mv = threshold_mv
    let raw_mv_pinned = pinned
  end
  let pass = pass + 1
end

print raw_mv_pinned residual_mv_pinned
print raw_mv trim_code residual_mv
rusage totiter
.endc
.end
