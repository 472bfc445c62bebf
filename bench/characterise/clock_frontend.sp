* characterisation: clock lane front end in AC, dividers held in reset

.include bench.inc
.include levels.inc
.include ../../analog/rx_clock_lane.sp
vdd vdd 0 {vdd}

* this wire's clock buffer on the trunk, the pad at the data pad's DC level
xbias bias_cg bias_tail vdd 0 rx_bias
vclock_pad clock_pad 0 dc {pad_level} ac 1
xclock clock_pad bias_cg vdd forwarded forwarded_b word_clock vdd 0 rx_clock_lane
xbuffer forwarded wire_clock vdd 0 rx_clock_buffer

.control
set num_threads=1
ac dec 40 10e6 100e9
let clock_response = (v(xclock.termination) - v(xclock.termination_ref))/v(clock_pad)
let clock_input = v(clock_pad)/(-i(vclock_pad))
wrdata clock_response.txt clock_response
wrdata clock_input.txt clock_input
.endc
.end
