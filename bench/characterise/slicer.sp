* characterisation: slicer thresholds over the trim codes, by bisection on a DC input

.include slicer_circuit.inc
vsource_p source_p 0 {common}
vsource_n source_n 0 {common}

.control
set num_threads=1
.include bench.ctl
.include levels.ctl

* Codes 0, 1, -1, 2, -2, 4, -4 ... 32, -32, 63, -63. Each search but the first is placed
* from the thresholds found before it. Loop vectors live in the constant plot, so every
* simulation plot is destroyed before they are touched again.
save v(out_p) v(out_n)
let found = vector(127)*0
let trim_zero = 0
let index = 0
while index lt 15
  setplot const
  let code = 0
  if index gt 0
    let code = 2^floor((index - 1)/2)
    if code eq 64
      let code = 63
    end
    if index eq 2*floor(index/2)
      let code = -code
    end
  end
  set code_text = "$&code"
.include ../set_trim_code.ctl

  * span
  let magnitude = abs(code)
  if magnitude eq 0
    let low = -0.015
    let high = 0.015
    let steps = 12
  end
  if magnitude eq 1
    let low = trim_zero - 0.008
    let high = trim_zero + 0.008
    let steps = 7
  end
  if magnitude eq 63
    let near = found[63 + 32*code/63]
    let guess = trim_zero + (near - trim_zero)*63/32
    let low = guess - 0.003 - 0.1*abs(guess - trim_zero)
    let high = guess + 0.003 + 0.1*abs(guess - trim_zero)
    let steps = 8
  end
  if magnitude gt 1
    if magnitude lt 63
      let near = found[63 + code/2]
      let guess = trim_zero + 2*(near - trim_zero)
      let low = guess - 0.001 - 0.04*abs(guess - trim_zero)
      let high = guess + 0.001 + 0.04*abs(guess - trim_zero)
      let steps = 6
    end
  end

  * bisection, one decision a run, and once more over +-0.3 V if it ends on an edge
  let span_low = low
  let span_high = high
  let attempt = 0
  while attempt lt 2
    let step = 0
    while step lt steps
      let level = (low + high)/2
      alter vsource_p dc = common_level + level/2
      alter vsource_n dc = common_level - level/2
      tran 1p $read_time
      let last = length(v(out_p)) - 1
      let up = v(out_p)[last] gt v(out_n)[last]
      set up_text = "$&up"
      setplot const
      destroy all
      if $up_text gt 0
        let high = level
      else
        let low = level
      end
      let step = step + 1
    end
    let attempt = attempt + 1
    if attempt eq 1
      if (low eq span_low) + (high eq span_high) gt 0
        echo "note: the threshold at trim $code_text left its span and was searched again over +-0.3 V"
        let low = -0.3
        let high = 0.3
        let span_low = low
        let span_high = high
        let steps = 14
      else
        let attempt = 2
      end
    end
  end

  let pinned = (low eq span_low) + (high eq span_high)
  let threshold = (low + high)/2
  let found[63 + code] = threshold
  if code eq 0
    let trim_zero = threshold
  end
  echo "result pinned_$code_text $&pinned"
  echo "result trim_$code_text $&threshold"
  let index = index + 1
end
.endc
.end
