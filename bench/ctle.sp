* ctle bench: termination and CTLE in AC at boost codes 0, 9 and 15

vdd vdd 0 {vdd}
xbias bias_cg bias_tail vdd 0 rx_bias

* each output carries two slicer inputs of about 1.5 fF

* code 0
vsource0 source0 0 dc 0 ac 1
rsource0 source0 pad0 {50*rscale}
xpad0 pad0 core0 vdd 0 pad_esd
xterm0 core0 bias_cg term0 ref0 vdd 0 rx_termination
xctle0 term0 ref0 bias_tail 0 0 0 0 out_p0 out_n0 vdd 0 rx_ctle
cslicer_p0 out_p0 0 {3f*cscale}
cslicer_n0 out_n0 0 {3f*cscale}

* code 9, the register default
vsource9 source9 0 dc 0 ac 1
rsource9 source9 pad9 {50*rscale}
xpad9 pad9 core9 vdd 0 pad_esd
xterm9 core9 bias_cg term9 ref9 vdd 0 rx_termination
xctle9 term9 ref9 bias_tail vdd 0 0 vdd out_p9 out_n9 vdd 0 rx_ctle
cslicer_p9 out_p9 0 {3f*cscale}
cslicer_n9 out_n9 0 {3f*cscale}

* code 15
vsource15 source15 0 dc 0 ac 1
rsource15 source15 pad15 {50*rscale}
xpad15 pad15 core15 vdd 0 pad_esd
xterm15 core15 bias_cg term15 ref15 vdd 0 rx_termination
xctle15 term15 ref15 bias_tail vdd vdd vdd vdd out_p15 out_n15 vdd 0 rx_ctle
cslicer_p15 out_p15 0 {3f*cscale}
cslicer_n15 out_n15 0 {3f*cscale}

.control
set num_threads=1
ac dec 50 10e6 100e9

* CTLE alone, from its differential input to its differential output
* Boost is the gain at 6 GHz over the gain at 10 MHz, which stands for DC.
let ctle0 = vdb(out_p0, out_n0) - vdb(term0, ref0)
let ctle9 = vdb(out_p9, out_n9) - vdb(term9, ref9)
let ctle15 = vdb(out_p15, out_n15) - vdb(term15, ref15)
meas ac low0 find ctle0 at=10e6
meas ac high0 find ctle0 at=6e9
meas ac low9 find ctle9 at=10e6
meas ac high9 find ctle9 at=6e9
meas ac low15 find ctle15 at=10e6
meas ac high15 find ctle15 at=6e9
let boost_min_db = high0 - low0
let boost_default_db = high9 - low9
let boost_max_db = high15 - low15
let dc_gain_db = low9

* termination, pad to differential output
let term = vdb(term9, ref9) - vdb(core9)
meas ac term_low find term at=10e6
let term_gain_db = term_low
let term_drop = term - term_low + 3
meas ac term_bw when term_drop=0 fall=1
let term_bw_ghz = term_bw/1e9

* input resistance at the front-end side of the pad
let rin = mag(v(core9)/i(vsource9))
meas ac rin_low find rin at=10e6
let rin_ohm = rin_low

* front end, pad to CTLE output at the default code
let front = vdb(out_p9, out_n9) - vdb(core9)
meas ac front_low find front at=10e6
meas ac front_high find front at=6e9
let frontend_boost_db = front_high - front_low

print boost_min_db boost_max_db boost_default_db dc_gain_db
print term_gain_db term_bw_ghz rin_ohm frontend_boost_db
.endc
.end
