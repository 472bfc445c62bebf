* Forwarded-clock receiver, clock trunk and the common word clock
.subckt rx_clock_lane pad bias_cg reset clock clock_b word_clock vdd vss

* front end and restore
xpad pad pad_core vdd vss pad_esd
xtermination pad_core bias_cg termination termination_ref vdd vss rx_termination
xrestore termination termination_ref clock clock_b vdd vss rx_clock_restore

* word clock dividers
xdivide_3 clock clock_b reset word_3 word_3_b vdd vss clock_divider
xdivide_1p5 word_3 word_3_b reset word_clock word_clock_b vdd vss clock_divider

* 100 um to the word logic
cword word_clock vss {20f*cscale}

* the other fifteen wires' shares of the tree
xshares clock shares vdd vss rx_clock_buffer units=15
.ends
