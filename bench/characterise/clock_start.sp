* characterisation: clock path at code 0, for the tap times that place the code sweep

.include clock_path.inc

* even interpolator at code 0, odd at 64
veven6 even6 0 0
veven5 even5 0 0
veven4 even4 0 0
veven3 even3 0 0
veven2 even2 0 0
veven1 even1 0 0
veven0 even0 0 0
vodd6 odd6 0 {vdd}
vodd5 odd5 0 0
vodd4 odd4 0 0
vodd3 odd3 0 0
vodd2 odd2 0 0
vodd1 odd1 0 0
vodd0 odd0 0 0

.control
set num_threads=1
save v(in_p) v(in_n) v(trunk) v(wire_clock) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
+ v(tap5) v(tap6) v(tap7) v(tap8) v(clock_even) v(clock_even_b) v(clock_odd) v(clock_odd_b)
tran 1p 0.8n 0 2p uic
wrdata clock_start_wave.txt v(in_p) v(in_n) v(trunk) v(wire_clock) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4)
+ v(tap5) v(tap6) v(tap7) v(tap8) v(clock_even) v(clock_even_b) v(clock_odd) v(clock_odd_b)
.endc
.end
