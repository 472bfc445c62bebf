* frontend bench: termination and CTLE at the default boost code with long runs and PRBS7 at the pad

* supply ramps from zero with no initial condition, so the bias must start on its own
* one supply each for bias, termination and CTLE, to read each block's power
vdd vdd 0 pwl(0 0 2n {vdd})
vdd_term vdd_term 0 pwl(0 0 2n {vdd})
vdd_ctle vdd_ctle 0 pwl(0 0 2n {vdd})
xbias bias_cg bias_tail vdd 0 rx_bias

* source with the long channel's DC resistance: long runs, small steps, then two periods of PRBS7 at 12 Gb/s
.param run_source = 0.231
vsource source 0 pwl(0 0 20n 0 20.015n {run_source} 24n {run_source} 24.015n {-run_source} 28n {-run_source} 28.015n 0
+ 32n 0 32.015n 0.010 36n 0.010 36.015n -0.010 40n -0.010 40.015n 0 42n 0
+ 42.0150n {-run_source} 42.5000n {-run_source} 42.5150n {run_source} 42.5833n {run_source}
+ 42.5983n {-run_source} 43.0000n {-run_source} 43.0150n {run_source} 43.1667n {run_source}
+ 43.1817n {-run_source} 43.5000n {-run_source} 43.5150n {run_source} 43.5833n {run_source}
+ 43.5983n {-run_source} 43.6667n {-run_source} 43.6817n {run_source} 43.7500n {run_source}
+ 43.7650n {-run_source} 44.0000n {-run_source} 44.0150n {run_source} 44.3333n {run_source}
+ 44.3483n {-run_source} 44.5000n {-run_source} 44.5150n {run_source} 44.5833n {run_source}
+ 44.5983n {-run_source} 44.8333n {-run_source} 44.8483n {run_source} 44.9167n {run_source}
+ 44.9317n {-run_source} 45.0000n {-run_source} 45.0150n {run_source} 45.1667n {run_source}
+ 45.1817n {-run_source} 45.3333n {-run_source} 45.3483n {run_source} 45.5833n {run_source}
+ 45.5983n {-run_source} 45.6667n {-run_source} 45.6817n {run_source} 45.7500n {run_source}
+ 45.7650n {-run_source} 45.8333n {-run_source} 45.8483n {run_source} 45.9167n {run_source}
+ 45.9317n {-run_source} 46.0833n {-run_source} 46.0983n {run_source} 46.5000n {run_source}
+ 46.5150n {-run_source} 46.5833n {-run_source} 46.5983n {run_source} 46.6667n {run_source}
+ 46.6817n {-run_source} 47.0000n {-run_source} 47.0150n {run_source} 47.2500n {run_source}
+ 47.2650n {-run_source} 47.5000n {-run_source} 47.5150n {run_source} 47.5833n {run_source}
+ 47.5983n {-run_source} 47.7500n {-run_source} 47.7650n {run_source} 47.8333n {run_source}
+ 47.8483n {-run_source} 48.0000n {-run_source} 48.0150n {run_source} 48.1667n {run_source}
+ 48.1817n {-run_source} 48.2500n {-run_source} 48.2650n {run_source} 48.4167n {run_source}
+ 48.4317n {-run_source} 48.5000n {-run_source} 48.5150n {run_source} 48.5833n {run_source}
+ 48.5983n {-run_source} 48.6667n {-run_source} 48.6817n {run_source} 48.8333n {run_source}
+ 48.8483n {-run_source} 48.9167n {-run_source} 48.9317n {run_source} 49.2500n {run_source}
+ 49.2650n {-run_source} 49.3333n {-run_source} 49.3483n {run_source} 49.5000n {run_source}
+ 49.5150n {-run_source} 49.7500n {-run_source} 49.7650n {run_source} 49.9167n {run_source}
+ 49.9317n {-run_source} 50.0000n {-run_source} 50.0150n {run_source} 50.0833n {run_source}
+ 50.0983n {-run_source} 50.2500n {-run_source} 50.2650n {run_source} 50.3333n {run_source}
+ 50.3483n {-run_source} 50.4167n {-run_source} 50.4317n {run_source} 50.6667n {run_source}
+ 50.6817n {-run_source} 50.7500n {-run_source} 50.7650n {run_source} 51.0000n {run_source}
+ 51.0150n {-run_source} 51.1667n {-run_source} 51.1817n {run_source} 51.3333n {run_source}
+ 51.3483n {-run_source} 51.5000n {-run_source} 51.5150n {run_source} 51.5833n {run_source}
+ 51.5983n {-run_source} 51.6667n {-run_source} 51.6817n {run_source} 51.7500n {run_source}
+ 51.7650n {-run_source} 51.8333n {-run_source} 51.8483n {run_source} 51.9167n {run_source}
+ 51.9317n {-run_source} 52.0000n {-run_source} 52.0150n {run_source} 52.5833n {run_source}
+ 52.5983n {-run_source} 53.0833n {-run_source} 53.0983n {run_source} 53.1667n {run_source}
+ 53.1817n {-run_source} 53.5833n {-run_source} 53.5983n {run_source} 53.7500n {run_source}
+ 53.7650n {-run_source} 54.0833n {-run_source} 54.0983n {run_source} 54.1667n {run_source}
+ 54.1817n {-run_source} 54.2500n {-run_source} 54.2650n {run_source} 54.3333n {run_source}
+ 54.3483n {-run_source} 54.5833n {-run_source} 54.5983n {run_source} 54.9167n {run_source}
+ 54.9317n {-run_source} 55.0833n {-run_source} 55.0983n {run_source} 55.1667n {run_source}
+ 55.1817n {-run_source} 55.4167n {-run_source} 55.4317n {run_source} 55.5000n {run_source}
+ 55.5150n {-run_source} 55.5833n {-run_source} 55.5983n {run_source} 55.7500n {run_source}
+ 55.7650n {-run_source} 55.9167n {-run_source} 55.9317n {run_source} 56.1667n {run_source}
+ 56.1817n {-run_source} 56.2500n {-run_source} 56.2650n {run_source} 56.3333n {run_source}
+ 56.3483n {-run_source} 56.4167n {-run_source} 56.4317n {run_source} 56.5000n {run_source}
+ 56.5150n {-run_source} 56.6667n {-run_source} 56.6817n {run_source} 57.0833n {run_source}
+ 57.0983n {-run_source} 57.1667n {-run_source} 57.1817n {run_source} 57.2500n {run_source}
+ 57.2650n {-run_source} 57.5833n {-run_source} 57.5983n {run_source} 57.8333n {run_source}
+ 57.8483n {-run_source} 58.0833n {-run_source} 58.0983n {run_source} 58.1667n {run_source}
+ 58.1817n {-run_source} 58.3333n {-run_source} 58.3483n {run_source} 58.4167n {run_source}
+ 58.4317n {-run_source} 58.5833n {-run_source} 58.5983n {run_source} 58.7500n {run_source}
+ 58.7650n {-run_source} 58.8333n {-run_source} 58.8483n {run_source} 59.0000n {run_source}
+ 59.0150n {-run_source} 59.0833n {-run_source} 59.0983n {run_source} 59.1667n {run_source}
+ 59.1817n {-run_source} 59.2500n {-run_source} 59.2650n {run_source} 59.4167n {run_source}
+ 59.4317n {-run_source} 59.5000n {-run_source} 59.5150n {run_source} 59.8333n {run_source}
+ 59.8483n {-run_source} 59.9167n {-run_source} 59.9317n {run_source} 60.0833n {run_source}
+ 60.0983n {-run_source} 60.3333n {-run_source} 60.3483n {run_source} 60.5000n {run_source}
+ 60.5150n {-run_source} 60.5833n {-run_source} 60.5983n {run_source} 60.6667n {run_source}
+ 60.6817n {-run_source} 60.8333n {-run_source} 60.8483n {run_source} 60.9167n {run_source}
+ 60.9317n {-run_source} 61.0000n {-run_source} 61.0150n {run_source} 61.2500n {run_source}
+ 61.2650n {-run_source} 61.3333n {-run_source} 61.3483n {run_source} 61.5833n {run_source}
+ 61.5983n {-run_source} 61.7500n {-run_source} 61.7650n {run_source} 61.9167n {run_source}
+ 61.9317n {-run_source} 62.0833n {-run_source} 62.0983n {run_source} 62.1667n {run_source}
+ 62.1817n {-run_source} 62.2500n {-run_source} 62.2650n {run_source} 62.3333n {run_source}
+ 62.3483n {-run_source} 62.4167n {-run_source} 62.4317n {run_source} 62.5000n {run_source}
+ 62.5150n {-run_source} 62.5833n {-run_source} 62.5983n {run_source} 63.1667n {run_source}
+ 63.1817n 0)
rsource source line {50 + 3.2}
xpad line pad vdd 0 pad_esd
xterm pad bias_cg term ref vdd_term 0 rx_termination
xctle term ref bias_tail vdd_ctle 0 0 vdd_ctle out_p out_n vdd_ctle 0 rx_ctle
cslicer_p out_p 0 3f
cslicer_n out_n 0 3f

.control
set num_threads=1

* first pass sets the source so that the runs reach +-112 mV at this corner's input resistance
tran 1p 28n
meas tran first_high avg v(pad) from=23n to=24n
meas tran first_low avg v(pad) from=27n to=28n
let run_source = 0.231*0.224/(first_high - first_low)
alterparam run_source = $&run_source
reset

tran 1p 64n
let out_diff = v(out_p) - v(out_n)
let term_cm = (v(term) + v(ref))/2
let ctle_cm = (v(out_p) + v(out_n))/2

* quiet line
meas tran pad_quiet avg v(pad) from=19n to=20n
meas tran out_quiet avg out_diff from=19n to=20n
meas tran term_single_quiet avg v(term) from=19n to=20n
meas tran cm_term_v avg term_cm from=19n to=20n
meas tran cm_ctle_v avg ctle_cm from=19n to=20n
meas tran supply avg v(vdd) from=19n to=20n
meas tran bias_current avg i(vdd) from=19n to=20n
meas tran term_current avg i(vdd_term) from=19n to=20n
meas tran ctle_current avg i(vdd_ctle) from=19n to=20n

* long runs
meas tran pad_high avg v(pad) from=23n to=24n
meas tran out_high avg out_diff from=23n to=24n
meas tran pad_low avg v(pad) from=27n to=28n
meas tran out_low avg out_diff from=27n to=28n

* small steps
meas tran pad_small_high avg v(pad) from=35n to=36n
meas tran out_small_high avg out_diff from=35n to=36n
meas tran term_small_high avg v(term) from=35n to=36n
meas tran pad_small_low avg v(pad) from=39n to=40n
meas tran out_small_low avg out_diff from=39n to=40n
meas tran term_small_low avg v(term) from=39n to=40n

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
* bias settling after the supply ramp, which starts at 0
* Both lines are read against their quiet level and must stay within 1 % of it from then on.
meas tran bias_cg_quiet avg v(bias_cg) from=19n to=20n
meas tran bias_tail_quiet avg v(bias_tail) from=19n to=20n
let bias_cg_error = abs(v(bias_cg)/bias_cg_quiet - 1)
let bias_tail_error = abs(v(bias_tail)/bias_tail_quiet - 1)
meas tran bias_cg_settle when bias_cg_error=0.01 cross=last from=0 to=20n
meas tran bias_tail_settle when bias_tail_error=0.01 cross=last from=0 to=20n
let bias_cg_settle_ns = bias_cg_settle*1e9
let bias_tail_settle_ns = bias_tail_settle*1e9

* bias ripple over the second PRBS7 period
meas tran pad_prbs_max max v(pad) from=52.583n to=63.167n
meas tran pad_prbs_min min v(pad) from=52.583n to=63.167n
meas tran bias_cg_ripple pp v(bias_cg) from=52.583n to=63.167n
meas tran bias_tail_ripple pp v(bias_tail) from=52.583n to=63.167n
let pad_prbs_mv = 1000*(pad_prbs_max - pad_prbs_min)/2
let bias_cg_ripple_mv = 1000*bias_cg_ripple
let bias_tail_ripple_mv = 1000*bias_tail_ripple

print term_energy_pj ctle_energy_pj
print bias_cg_settle_ns bias_tail_settle_ns pad_prbs_mv bias_cg_ripple_mv bias_tail_ripple_mv
.endc
.end
