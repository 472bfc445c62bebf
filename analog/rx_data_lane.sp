* One receive wire: front end, slicers, demultiplexers and the wire's own clock path
.subckt rx_data_lane pad bias_cg bias_tail clock reset
+ boost3 boost2 boost1 boost0
+ trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0 wire_clock vdd vss

* front end
xpad pad pad_core vdd vss pad_esd
xtermination pad_core bias_cg termination termination_ref vdd vss rx_termination
xctle termination termination_ref bias_tail boost3 boost2 boost1 boost0 ctle_p ctle_n vdd vss rx_ctle

* clock share, coarse line and the two interpolators
xbuffer clock line_in vdd vss rx_clock_buffer
xline line_in tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd vss rx_delay_coarse
xphase_even tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ clock_even clock_even_b vdd vss rx_interpolator
xphase_odd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ clock_odd clock_odd_b vdd vss rx_interpolator

* slicers, the odd one a half period later on its interpolator's complement
xslicer_even ctle_p ctle_n clock_even
+ trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ decision_even_p decision_even_n vdd vss rx_slicer
xslicer_odd ctle_p ctle_n clock_odd_b
+ trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ decision_odd_p decision_odd_n vdd vss rx_slicer
xlatch_even decision_even_p decision_even_n bit_even bit_even_b vdd vss rx_sr_latch
xlatch_odd decision_odd_p decision_odd_n bit_odd bit_odd_b vdd vss rx_sr_latch

* wire dividers on the even clock
xdivide_3 clock_even clock_even_b reset clock_3 clock_3_b vdd vss clock_divider
xdivide_1p5 clock_3 clock_3_b reset wire_clock wire_clock_b vdd vss clock_divider

* odd stream into the even clock domain
* The odd slicer decides on the falling edge of clock_odd, so its decision is taken on
* the rising edge, half a period later, and the odd demultiplexer then retimes it on the
* falling edge of clock_even with the even decision. Each step keeps about half a period
* of setup and hold, and the handover over 30 ps of both with the odd clock 0.3 UI either
* side of half a period after the even one. A flop on the deciding edge itself would have
* only the slicer's delay as hold.
xcapture_odd_b clock_odd capture_odd_b vdd vss rx_demux_clock_inv
xcapture_odd capture_odd_b capture_odd vdd vss rx_demux_clock_inv
xcapture bit_odd capture_odd capture_odd_b bit_odd_captured vdd vss rx_demux_dff

* demultiplexers
* In each word slot the odd bit was sent first.
xdemux_even bit_even clock_even clock_3 wire_clock even3 even2 even1 even0 vdd vss rx_demux
xdemux_odd bit_odd_captured clock_even clock_3 wire_clock odd3 odd2 odd1 odd0 vdd vss rx_demux
.ends
