* characterisation: data front end over the boost codes, offset at DC and response in AC

.include bench.inc
vdd vdd 0 {vdd}
vboost3 boost3 0 0
vboost2 boost2 0 0
vboost1 boost1 0 0
vboost0 boost0 0 0

* DC environment
xbias_dc bias_cg_dc bias_tail_dc vdd 0 rx_bias
rline line_dc 0 {50*rscale + 3.2}
xpad_dc line_dc core_dc vdd 0 pad_esd
xterm_dc core_dc bias_cg_dc term_dc ref_dc vdd 0 rx_termination
xctle_dc term_dc ref_dc bias_tail_dc boost3 boost2 boost1 boost0 ctle_p_dc ctle_n_dc vdd 0 rx_ctle
cslicer_p_dc ctle_p_dc 0 {3f*cscale}
cslicer_n_dc ctle_n_dc 0 {3f*cscale}

* AC, two slicer inputs on each output
xbias bias_cg bias_tail vdd 0 rx_bias
vpad pad 0 dc 0 ac 1
xpad pad core vdd 0 pad_esd
xterm core bias_cg term ref vdd 0 rx_termination
xctle term ref bias_tail boost3 boost2 boost1 boost0 ctle_p ctle_n vdd 0 rx_ctle
cslicer_p ctle_p 0 {3f*cscale}
cslicer_n ctle_n 0 {3f*cscale}

.control
set num_threads=1
.include bench.ctl
let code = 0
while code lt 16
  setplot const
  set code_text = "$&code"
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vboost3 dc = bit3*vdd_level
  alter vboost2 dc = bit2*vdd_level
  alter vboost1 dc = bit1*vdd_level
  alter vboost0 dc = bit0*vdd_level

  * DC copy, then the AC copy at the pad level it gives
  op
  let offset = v(ctle_p_dc) - v(ctle_n_dc)
  let pad_level = v(line_dc)
  let common = (v(ctle_p_dc) + v(ctle_n_dc))/2
  echo "result offset_$code_text $&offset"
  echo "result common_$code_text $&common"
  echo "result pad_$code_text $&pad_level"
  set pad_text = "$&pad_level"
  alter vpad dc = $pad_text
  ac dec 40 10e6 100e9
  let response = (v(ctle_p) - v(ctle_n))/v(pad)
  wrdata frontend_{$code_text}.txt response
  if code eq 9
    let input = v(pad)/(-i(vpad))
    wrdata frontend_input.txt input
  end

  setplot const
  let code = code + 1
end
.endc
.end
