* Lane start: operating point of the transmitter, the bias and the clock lane

* corner, netlist and lane settings, written by bench/lane.sh
.include lane_setup.inc

.include ../analog/tx_driver.sp
.include ../analog/tx_slice.sp
.include ../analog/rx_clock_lane.sp

* supply and both resets asserted
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vreset reset 0 {vdd}

* transmitter, words low, each line end held by 50 ohm
xtx clock_in reset 0 0 0 0 0 0 0 0 high tx_data tx_clock clock_1p5 vdd vdd 0 tx_slice_enabled
rclock_in clock_in 0 50
rdata tx_data 0 {50*rscale}
rclock tx_clock 0 {50*rscale}

* bias and clock lane
xbias bias_cg bias_tail vdd 0 rx_bias
xclock rx_clock bias_cg reset forwarded forwarded_b word_clock vdd 0 rx_clock_lane
rclock_far rx_clock 0 {50*rscale}

.control
set num_threads=1
op
print all
.endc
.end
