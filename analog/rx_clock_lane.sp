* Forwarded-clock receiver, clock trunk and the common word clock
.subckt rx_clock_lane pad bias_cg reset clock clock_b word_clock vdd vss

* front end and restore
xpad pad pad_core vdd vss pad_esd
xtermination pad_core bias_cg termination termination_ref vdd vss rx_termination
xrestore termination termination_ref clock clock_b vdd vss rx_clock_restore

* word clock dividers
xdivide_3 clock clock_b reset word_3 word_3_b vdd vss clock_divider
xdivide_1p5 word_3 word_3_b reset word_clock word_clock_b vdd vss clock_divider

* the other fifteen wires' shares of the tree
xshare1 clock share1 vdd vss rx_clock_buffer
xshare2 clock share2 vdd vss rx_clock_buffer
xshare3 clock share3 vdd vss rx_clock_buffer
xshare4 clock share4 vdd vss rx_clock_buffer
xshare5 clock share5 vdd vss rx_clock_buffer
xshare6 clock share6 vdd vss rx_clock_buffer
xshare7 clock share7 vdd vss rx_clock_buffer
xshare8 clock share8 vdd vss rx_clock_buffer
xshare9 clock share9 vdd vss rx_clock_buffer
xshare10 clock share10 vdd vss rx_clock_buffer
xshare11 clock share11 vdd vss rx_clock_buffer
xshare12 clock share12 vdd vss rx_clock_buffer
xshare13 clock share13 vdd vss rx_clock_buffer
xshare14 clock share14 vdd vss rx_clock_buffer
xshare15 clock share15 vdd vss rx_clock_buffer
.ends
