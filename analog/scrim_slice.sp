* One data wire and the forwarded clock, transmitter to receiver outputs
.subckt scrim_slice clock_in reset_tx reset_rx d7 d6 d5 d4 d3 d2 d1 d0
+ enable
+ tx_data tx_clock rx_data rx_clock
+ boost3 boost2 boost1 boost0
+ trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0 wire_clock word_clock clock_1p5
+ vdd_tx vdd_rx vdd_clock vss

* transmitter with every segment group enabled, the clock driver on the clock lane's supply
xtx clock_in reset_tx d7 d6 d5 d4 d3 d2 d1 d0 enable
+ tx_data tx_clock clock_1p5 vdd_tx vdd_clock vss tx_slice_enabled

* receiver bias, shared by every wire and the clock lane
xbias bias_cg bias_tail vdd_rx vss rx_bias

* forwarded clock
xclock rx_clock bias_cg reset_rx forwarded forwarded_b word_clock vdd_clock vss rx_clock_lane

* data wire
xdata rx_data bias_cg bias_tail forwarded reset_rx
+ boost3 boost2 boost1 boost0
+ trim_even6 trim_even5 trim_even4 trim_even3 trim_even2 trim_even1 trim_even0
+ trim_odd6 trim_odd5 trim_odd4 trim_odd3 trim_odd2 trim_odd1 trim_odd0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0 wire_clock vdd_rx vss rx_data_lane
.ends
