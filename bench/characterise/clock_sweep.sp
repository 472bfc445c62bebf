* characterisation: clock path over the delay codes, even interpolator 0 to 63 and odd 64 to 127

.include clock_path.inc
.include clock_codes.inc

.control
set num_threads=1
.include levels.ctl
save v(in_p) v(in_n) v(trunk) v(wire_clock) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
+ v(tap5) v(tap6) v(tap7) v(tap8) v(clock_even) v(clock_even_b) v(clock_odd) v(clock_odd_b)
tran 1p $sweep_stop 0 2p uic
wrdata clock_sweep_wave.txt v(in_p) v(in_n) v(trunk) v(wire_clock) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
+ v(tap5) v(tap6) v(tap7) v(tap8) v(clock_even) v(clock_even_b) v(clock_odd) v(clock_odd_b)
.endc
.end
