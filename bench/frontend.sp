* frontend bench: termination and CTLE at the default boost code with long runs at the pad

* supply ramps from zero with no initial condition, so the bias must start on its own
* one supply each for bias, termination and CTLE, to read each block's power
vdd vdd 0 pwl(0 0 2n {vdd})
vdd_term vdd_term 0 pwl(0 0 2n {vdd})
vdd_ctle vdd_ctle 0 pwl(0 0 2n {vdd})
xbias bias_cg bias_tail vdd 0 rx_bias

* source with the long channel's DC resistance, long runs, then small steps
.param run_source = 0.231
vsource source 0 pwl(0 0 12n 0 12.015n {run_source} 16n {run_source} 16.015n {-run_source} 20n {-run_source} 20.015n 0
+ 24n 0 24.015n 0.010 28n 0.010 28.015n -0.010 32n -0.010)
rsource source line {50 + 3.2}
xpad line pad vdd 0 pad_esd
xterm pad bias_cg term ref vdd_term 0 rx_termination
xctle term ref bias_tail vdd_ctle 0 0 vdd_ctle out_p out_n vdd_ctle 0 rx_ctle
cslicer_p out_p 0 3f
cslicer_n out_n 0 3f

.control
set num_threads=1

* first pass sets the source so that the runs reach +-112 mV at this corner's input resistance
tran 1p 20n
meas tran first_high avg v(pad) from=15n to=16n
meas tran first_low avg v(pad) from=19n to=20n
let run_source = 0.231*0.224/(first_high - first_low)
alterparam run_source = $&run_source
reset

tran 1p 32n
let out_diff = v(out_p) - v(out_n)
let term_cm = (v(term) + v(ref))/2
let ctle_cm = (v(out_p) + v(out_n))/2

* quiet line
meas tran pad_quiet avg v(pad) from=11n to=12n
meas tran out_quiet avg out_diff from=11n to=12n
meas tran term_single_quiet avg v(term) from=11n to=12n
meas tran cm_term_v avg term_cm from=11n to=12n
meas tran cm_ctle_v avg ctle_cm from=11n to=12n
meas tran supply avg v(vdd) from=11n to=12n
meas tran bias_current avg i(vdd) from=11n to=12n
meas tran term_current avg i(vdd_term) from=11n to=12n
meas tran ctle_current avg i(vdd_ctle) from=11n to=12n

* long runs
meas tran pad_high avg v(pad) from=15n to=16n
meas tran out_high avg out_diff from=15n to=16n
meas tran pad_low avg v(pad) from=19n to=20n
meas tran out_low avg out_diff from=19n to=20n

* small steps
meas tran pad_small_high avg v(pad) from=27n to=28n
meas tran out_small_high avg out_diff from=27n to=28n
meas tran term_small_high avg v(term) from=27n to=28n
meas tran pad_small_low avg v(pad) from=31n to=32n
meas tran out_small_low avg out_diff from=31n to=32n
meas tran term_small_low avg v(term) from=31n to=32n

* compression against the small-signal gain, both referred to the pad
let gain_small = (out_small_high - out_small_low)/(pad_small_high - pad_small_low)
let gain_large = (out_high - out_low)/(pad_high - pad_low)
let compression_pct = 100*(1 - gain_large/gain_small)
let compression_shift_mv = 1000*((out_high + out_low)/2 - out_quiet)/gain_small
let pad_run_mv = 1000*(pad_high - pad_low)/2
let frontend_gain_db = 20*log10(gain_small)
let frontend_offset_mv = 1000*out_quiet/gain_small

* I0/gm is the quiet drop across the signal leg's load over its single-ended gain
let term_gain = (term_small_high - term_small_low)/(pad_small_high - pad_small_low)
let term_i0_over_gm_mv = 1000*(supply - term_single_quiet)/term_gain

* energy at 12 Gb/s, the bias shared by 16 wires
let term_energy_pj = -1e12*supply*(term_current + bias_current/16)/12e9
let ctle_energy_pj = -1e12*supply*ctle_current/12e9

print compression_pct compression_shift_mv pad_run_mv frontend_gain_db
print cm_term_v cm_ctle_v frontend_offset_mv term_i0_over_gm_mv
print term_energy_pj ctle_energy_pj
.endc
.end
